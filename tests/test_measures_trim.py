import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measures_common import run_case  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "measures_trim"

# also the forms with a folder, as in calibrate.sp and the planted-offset case
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(?:\S*/)?(measure_\w+\.inc)[ \t]*$", re.M)

NS = 1e-9


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    done = {}

    def run(name):
        if name not in done:
            done[name] = run_case(CASES / f"{name}.sp", tmp_path_factory.mktemp(name))
        return done[name]

    return run


def test_benches_include_the_snippets():
    for path, snippets in (("benches/trim.sp", ["measure_cover.inc"]),
                           ("benches/dacsteps.sp", ["measure_bits.inc"] + ["measure_step.inc"] * 4),
                           ("benches/comparator.sp", ["measure_decide.inc"] * 2 + ["measure_flip.inc"]),
                           ("benches/calibrate.sp", ["measure_code.inc", "measure_settle.inc"]),
                           ("tests/cases/planted_offset.sp", ["measure_code.inc"])):
        assert INCLUDE.findall((ROOT / path).read_text()) == snippets, path


def test_code_known_codes_of_both_signs(deck):
    figures, log = deck("code")
    known = {"plus_21": 21, "minus_21": -21, "plus_11": 11, "minus_6": -6, "minus_1": -1,
             "plus_16": 16, "minus_16": -16, "minus_0": 0}
    for name, code in known.items():
        assert figures[name] == [code], log


def test_bits_known_patterns_and_round_trip(deck):
    figures, log = deck("code")
    # t5..t0 written as digits
    assert figures["pattern_minus_22"] == [110110], log
    assert figures["pattern_plus_13"] == [1101], log
    assert figures["round_trip_count"] == [63], log
    assert figures["round_trip_wrong"] == [0], log


def test_code_and_bits_missing_or_garbled_input_fails(deck):
    figures, log = deck("code_bad")
    for name in ("missing_bits", "five_bits", "threshold_vector", "missing_code", "code_32", "code_fraction",
                 "code_vector"):
        assert name not in figures, log
    assert log.count("error: measure_code") == 3
    assert log.count("error: measure_bits") == 4
    assert figures["code_repaired"] == [-31], log
    assert figures["bits_repaired"] == [2], log


def test_cover_known_answer(deck):
    figures, log = deck("cover")
    assert figures["positive_plus_cover"] == [pytest.approx(0.25, rel=1e-4)], log
    assert figures["positive_plus_reach"] == [pytest.approx(12e-3, rel=1e-4)], log
    assert figures["positive_plus_lsb"] == [pytest.approx(-30e-3 / 62, rel=1e-4)], log
    assert figures["positive_minus_lsb"] == [pytest.approx(30e-3 / 62, rel=1e-4)], log
    assert figures["beyond_cover"] == [pytest.approx(4 / 3, rel=1e-4)], log


def test_cover_side_by_sign_in_both_orders(deck):
    figures, log = deck("cover")
    # the end away from zero gives 1/6 in the first four cases and 1/2 in the last two
    for name in ("positive_plus", "positive_minus", "negative_plus", "negative_minus"):
        assert figures[f"{name}_cover"] == [pytest.approx(0.25, rel=1e-4)], log
    for name in ("far_plus", "far_minus"):
        assert figures[f"{name}_cover"] == [pytest.approx(1 / 6, rel=1e-4)], log


def test_cover_missing_or_garbled_input_fails(deck):
    figures, log = deck("cover_bad")
    for name in ("missing_minus", "both_toward", "neither_toward", "plus_vector"):
        assert name not in figures, log
    assert log.count("error: measure_cover") == 4
    assert figures["cover_repaired"] == [pytest.approx(0.25, rel=1e-4)], log


def test_step_known_answer(deck):
    figures, log = deck("step")
    assert figures["carry_unit"] == [pytest.approx(0.5e-3, rel=1e-4)], log
    assert figures["carry_lsb"] == [pytest.approx(1.1, rel=1e-4)], log
    assert figures["carry_err"] == [pytest.approx(0.1, rel=1e-3)], log
    assert figures["short_err"] == [pytest.approx(0.1, rel=1e-3)], log
    assert figures["half_lsb"] == [pytest.approx(0.48, rel=1e-4)], log
    assert figures["half_err"] == [pytest.approx(0.02, rel=1e-3)], log


def test_step_swapped_settings_and_inverted_dac(deck):
    figures, log = deck("step")
    assert figures["swapped_lsb"] == [pytest.approx(-1.1, rel=1e-4)], log
    assert figures["swapped_err"] == [pytest.approx(2.1, rel=1e-4)], log
    assert figures["inverted_unit"] == [pytest.approx(-0.5e-3, rel=1e-4)], log
    assert figures["inverted_lsb"] == [pytest.approx(1.1, rel=1e-4)], log
    assert figures["inverted_err"] == [pytest.approx(0.1, rel=1e-3)], log


def test_step_missing_or_garbled_input_fails(deck):
    figures, log = deck("step_bad")
    for name in ("missing_minus", "ends_equal", "size_zero", "high_vector"):
        assert name not in figures, log
    assert log.count("error: measure_step") == 4
    assert figures["step_repaired"] == [pytest.approx(0.1, rel=1e-3)], log


def test_decide_known_edges_in_both_directions(deck):
    figures, log = deck("decide")
    assert figures["rise_time"] == [pytest.approx(20 * NS, abs=0.5 * NS)], log
    assert figures["rise_ok"] == [1], log
    assert figures["fall_time"] == [pytest.approx(40 * NS, abs=0.5 * NS)], log
    assert figures["fall_ok"] == [1], log


def test_decide_wrong_start_or_late_reads_the_window(deck):
    figures, log = deck("decide")
    for name in ("rise_as_fall", "fall_as_rise", "held", "late"):
        assert figures[f"{name}_time"] == [pytest.approx(250 * NS, abs=1 * NS)], log
        assert figures[f"{name}_ok"] == [0], log


def test_decide_missing_or_garbled_input_fails(deck):
    figures, log = deck("decide_bad")
    for name in ("missing_q", "short_q", "window_past_end", "read_after_window"):
        assert name not in figures, log
    assert log.count("error: measure_decide") == 4
    assert figures["decide_repaired"] == [pytest.approx(20 * NS, abs=0.5 * NS)], log


def test_flip_known_edge(deck):
    figures, log = deck("flip")
    # a step of the ramp is 0.5 mV, so the wrong edge or a doubled period is off by at least that
    assert figures["early_level"] == [pytest.approx(-3.5e-3, abs=0.05e-3)], log
    assert figures["late_level"] == [pytest.approx(-3.5e-3, abs=0.05e-3)], log
    assert figures["next_level"] == [pytest.approx(-3.0e-3, abs=0.05e-3)], log


def test_flip_outside_the_ramp_reads_its_ends(deck):
    figures, log = deck("flip")
    assert figures["high_level"] == [pytest.approx(-15e-3, abs=0.05e-3)], log
    assert figures["never_level"] == [pytest.approx(15e-3, abs=0.05e-3)], log


def test_flip_missing_or_garbled_input_fails(deck):
    figures, log = deck("flip_bad")
    for name in ("missing_input", "period_zero", "edges_past_end", "short_q"):
        assert name not in figures, log
    assert log.count("error: measure_flip") == 4
    assert figures["flip_repaired"] == [pytest.approx(-3.5e-3, abs=0.05e-3)], log
