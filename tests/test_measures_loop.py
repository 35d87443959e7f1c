import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measures_common import BENCHES, INCLUDE, run_case, run_text  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "measures_loop"

OPENLOOP_OP = re.compile(r"^op\n(.*?^print [^\n]*\n)", re.M | re.S)
OPENLOOP_G16_OP = re.compile(r"^(alter vg16 .*?^print vsd_pair_min_g16_v[^\n]*\n)", re.M | re.S)
HEADROOM_MARK = "* open-loop bench operating-point figures\n"
HEADROOM_PARAMS = ".param vx1=0.40 vx2=0.45"
STABILITY_CONTROL = re.compile(r"^\.control\n.*?^\.endc\n", re.M | re.S)
STABILITY_MARK = "* stability bench control section\n"


def two_pole(gain, pole1_hz, pole2_hz):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (pole1_hz * pole2_hz) ** 2
    b = 1 / pole1_hz**2 + 1 / pole2_hz**2
    c = 1 - gain**2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole1_hz) + math.atan(crossover / pole2_hz))
    return crossover, margin


def crossings(transfer):
    """Every unity-gain crossing of a loop gain on a fine grid, as (frequency, margin in degrees)."""
    frequency = np.logspace(0, 9, 900001)
    gain = transfer(2j * np.pi * frequency)
    db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    index = np.nonzero(np.sign(db[1:]) != np.sign(db[:-1]))[0]
    return [(frequency[i], 180 + phase[i]) for i in index]


def resonant_loop(s):
    # the resonant loop of tests/cases/measures_loop/loop_resonant.sp
    ratio = 10e3 / (10e3 + 1)
    resonance = 1 / (1e-6 * 6.3326e-9 * s**2 + 2.0106 * 6.3326e-9 * s + 1)
    return 500 * ratio / (1 + s * 100e3 * 1.5915494e-9) * resonance


def notch_loop(s):
    ratio = 10e3 / (10e3 + 1)
    series = 2.5133 + s * 100e-6 + 1 / (s * 25.330296e-9)
    return 1000 * ratio / (1 + s * 100e3 * 1.5915494e-9) * series / (60.319 + series)


def run_headroom(folder, params=HEADROOM_PARAMS, drop=None):
    deck = (BENCHES / "openloop.sp").read_text()
    lines = OPENLOOP_OP.search(deck).group(1) + OPENLOOP_G16_OP.search(deck).group(1)
    text = (CASES / "headroom.sp").read_text().replace(HEADROOM_MARK, lines).replace(HEADROOM_PARAMS, params)
    if drop:
        text = text.replace(drop, "")
    return run_text(text, "headroom.sp", folder)


def run_pair(folder):
    control = STABILITY_CONTROL.search((BENCHES / "stability.sp").read_text()).group(0)
    text = (CASES / "loop_pair.sp").read_text().replace(STABILITY_MARK, control)
    return run_text(text, "loop_pair.sp", folder)


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return run_case(CASES / "loop.sp", tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="module")
def resonant(tmp_path_factory):
    return run_case(CASES / "loop_resonant.sp", tmp_path_factory.mktemp("resonant"))


@pytest.fixture(scope="module")
def loop_bad(tmp_path_factory):
    return run_case(CASES / "loop_bad.sp", tmp_path_factory.mktemp("loop_bad"))


@pytest.fixture(scope="module")
def spot(tmp_path_factory):
    return run_case(CASES / "spot.sp", tmp_path_factory.mktemp("spot"))


def test_benches_include_the_snippets():
    assert INCLUDE.findall((BENCHES / "stability.sp").read_text()) == ["measure_loop.inc"] * 2
    assert INCLUDE.findall((BENCHES / "noise.sp").read_text()) == ["measure_spot.inc"] * 5


def test_loop_differential_known_margin(loop):
    figures, log = loop
    crossover, margin = two_pole(100, 100e3, 10e6)
    assert figures["dm_pm_deg"] == [pytest.approx(margin, abs=0.1)], log
    assert figures["dm_f0_hz"] == [pytest.approx(crossover, rel=3e-3)], log
    assert figures["dm_dc_db"] == [pytest.approx(40.0, abs=0.01)], log


def test_loop_single_ended_known_margin(loop):
    figures, log = loop
    crossover, margin = two_pole(1000, 1e3, 2e6)
    assert figures["cm_pm_deg"] == [pytest.approx(margin, abs=0.1)], log
    assert figures["cm_f0_hz"] == [pytest.approx(crossover, rel=3e-3)], log
    assert figures["cm_dc_db"] == [pytest.approx(60.0, abs=0.01)], log


def test_loop_positive_feedback_gives_no_margin(loop):
    figures, log = loop
    assert figures["positive_t_start"] == [pytest.approx(-1000, rel=1e-3)], log
    assert "positive_pm_deg" not in figures, log


def test_loop_reversed_probes_give_no_margin(loop):
    figures, log = loop
    # probes turned against the signal read -T / (1 + 2 T), below unity and negative
    assert figures["reversed_t_start"] == [pytest.approx(-1000 / 2001, rel=1e-3)], log
    assert "reversed_pm_deg" not in figures, log
    assert log.count("error: measure_loop found no negative feedback") == 2


def test_stability_bench_reads_both_loops_of_a_known_pair(tmp_path):
    figures, log = run_pair(tmp_path)
    crossover, margin = two_pole(100, 100e3, 10e6)
    assert figures["pm_dm_deg"] == [pytest.approx(margin, abs=0.1)], log
    assert figures["f_dm_mhz"] == [pytest.approx(crossover / 1e6, rel=3e-3)], log
    # the in-phase case sees the common-mode loop alone: 74.1 deg, where twice or half its gain gives 62.2 or 81.9
    crossover, margin = two_pole(300, 10e3, 10e6)
    assert figures["pm_cm_deg"] == [pytest.approx(margin, abs=0.1)], log
    assert figures["f_cm_mhz"] == [pytest.approx(crossover / 1e6, rel=3e-3)], log
    assert figures["t_cm_dc_db"] == [pytest.approx(20 * math.log10(300), abs=0.01)], log


def test_stability_bench_reads_the_gain_16_pass(tmp_path):
    figures, log = run_pair(tmp_path)
    # g16 triples the differential loop's gain and leaves the common-mode loop alone
    crossover, margin = two_pole(300, 100e3, 10e6)
    assert figures["pm_dm_g16_deg"] == [pytest.approx(margin, abs=0.1)], log
    assert figures["f_dm_g16_mhz"] == [pytest.approx(crossover / 1e6, rel=3e-3)], log
    crossover, margin = two_pole(300, 10e3, 10e6)
    assert figures["pm_cm_g16_deg"] == [pytest.approx(margin, abs=0.1)], log
    assert figures["t_cm_dc_g16_db"] == [pytest.approx(20 * math.log10(300), abs=0.01)], log


def test_loop_worst_crossing_last(resonant):
    figures, log = resonant
    found = crossings(resonant_loop)
    assert len(found) == 3 and found[-1][1] < 0 < found[0][1]
    assert figures["resonant_pm_deg"] == [pytest.approx(found[-1][1], abs=1.0)], log
    assert figures["resonant_worst_hz"] == [pytest.approx(found[-1][0], rel=2e-3)], log
    assert figures["resonant_f0_hz"] == [pytest.approx(found[0][0], rel=2e-3)], log


def test_loop_worst_crossing_first(resonant):
    figures, log = resonant
    found = crossings(notch_loop)
    assert len(found) == 3 and found[0][1] < min(found[1][1], found[2][1])
    assert figures["notch_pm_deg"] == [pytest.approx(found[0][1], abs=1.0)], log
    assert figures["notch_worst_hz"] == [pytest.approx(found[0][0], rel=2e-3)], log
    assert figures["notch_f0_hz"] == [pytest.approx(found[0][0], rel=2e-3)], log


def test_loop_missing_or_garbled_input_fails(loop_bad):
    figures, log = loop_bad
    for case in ("missing_iload", "short_vload", "zero_vload", "no_crossover"):
        assert case not in figures, log
    assert log.count("error: measure_loop needs") == 2
    assert log.count("error: measure_loop found no negative feedback") == 1
    assert log.count("error: measure_loop found no crossover") == 1
    assert figures["repaired"] == [pytest.approx(two_pole(1000, 1e3, 2e6)[1], abs=0.1)], log


@pytest.mark.parametrize("params", [HEADROOM_PARAMS, ".param vx1=0.45 vx2=0.40"])
def test_openloop_least_pair_room_in_both_orders(tmp_path, params):
    figures, log = run_headroom(tmp_path, params)
    assert figures["vsd_pair_min_v"] == [pytest.approx(0.33, abs=1e-9)], log
    assert figures["v_tail_v"] == [pytest.approx(0.78, abs=1e-9)], log
    assert figures["vsd_tail_v"] == [pytest.approx(0.42, abs=1e-9)], log
    # the made-up nodes do not follow g16, so the gain-16 pass reads the same room
    assert figures["vsd_pair_min_g16_v"] == [pytest.approx(0.33, abs=1e-9)], log
    assert figures["vsd_tail_g16_v"] == [pytest.approx(0.42, abs=1e-9)], log
    assert figures["v_gp_g16_v"] == [pytest.approx(0.25, abs=1e-9)], log


def test_openloop_missing_drain_fails(tmp_path):
    figures, log = run_headroom(tmp_path, drop="Vx2 x2 0 {vx2}\n")
    assert "vsd_pair_min_v" not in figures, log
    assert "vsd_pair_min_g16_v" not in figures, log


def test_spot_known_values(spot):
    figures, log = spot
    root_4ktr = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3)
    assert figures["f_100khz"] == [pytest.approx(100e3, rel=1e-9)], log
    assert figures["at_100khz"] == [pytest.approx(root_4ktr / math.sqrt(2), rel=2e-3)], log
    assert figures["f_1mhz"] == [pytest.approx(1e6, rel=1e-9)], log
    assert figures["at_1mhz"] == [pytest.approx(root_4ktr / math.sqrt(101), rel=2e-3)], log
    assert figures["coarse_1mhz"] == [pytest.approx(root_4ktr / math.sqrt(101), rel=2e-3)], log


def test_spot_wrong_frequency_or_garbled_input_fails(spot):
    figures, log = spot
    for case in ("index_off", "past_sweep", "short_spectrum", "coarse_100khz", "missing"):
        assert case not in figures, log
    assert log.count("error: measure_spot") == 5
