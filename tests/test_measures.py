import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measures_common import BENCHES, INCLUDE, run_case  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "measures"

NS = 1e-9


def run_deck(name, folder):
    return run_case(CASES / name, folder)


@pytest.fixture(scope="module")
def settle(tmp_path_factory):
    return run_deck("settle.sp", tmp_path_factory.mktemp("settle"))


@pytest.fixture(scope="module")
def settle_bad(tmp_path_factory):
    return run_deck("settle_bad.sp", tmp_path_factory.mktemp("settle_bad"))


@pytest.fixture(scope="module")
def fourier(tmp_path_factory):
    return run_deck("fourier.sp", tmp_path_factory.mktemp("fourier"))


@pytest.fixture(scope="module")
def fourier_bad(tmp_path_factory):
    return run_deck("fourier_bad.sp", tmp_path_factory.mktemp("fourier_bad"))


def test_benches_include_the_snippets():
    for bench, snippet in (("calibrate", "measure_settle.inc"), ("startup", "measure_settle.inc"),
                           ("hd3", "measure_fourier.inc")):
        assert INCLUDE.findall((BENCHES / f"{bench}.sp").read_text()).count(snippet) == 1


def test_settle_known_times(settle):
    figures, log = settle
    # last samples out of band on the 10 ns grid; a doubled or halved band moves them by 30 to 50 ns
    assert figures["a_alone"] == [pytest.approx(2.45e-6, abs=3 * NS)], log
    assert figures["b_first"] == [pytest.approx(1.18e-6, abs=3 * NS)], log
    assert figures["b_second"] == [pytest.approx(1.18e-6, abs=3 * NS)], log


def test_settle_later_signal_wins_in_both_orders(settle):
    figures, log = settle
    assert figures["late_a"] == [pytest.approx(2.45e-6, abs=3 * NS)], log
    assert figures["late_b"] == [pytest.approx(2.45e-6, abs=3 * NS)], log


def test_settle_never_out_of_band_gives_first_time(settle):
    figures, log = settle
    assert figures["never_out"] == [0.0], log


def test_settle_missing_or_garbled_input_fails(settle_bad):
    figures, log = settle_bad
    for case in ("missing_b", "negative_band", "short_b"):
        assert case not in figures, log
    assert log.count("error: measure_settle") == 3
    assert figures["repaired"] == [pytest.approx(2.45e-6, abs=3 * NS)], log


def test_fourier_known_harmonics(fourier):
    figures, log = fourier
    assert figures["h1_40"] == [pytest.approx(0.5, rel=5e-3)], log
    assert figures["h3_40"] == [pytest.approx(5e-3, rel=5e-3)], log
    assert figures["hd3_40"] == [pytest.approx(-40.0, abs=0.2)], log
    assert figures["h1_70"] == [pytest.approx(0.5, rel=5e-3)], log
    assert figures["hd3_70"] == [pytest.approx(-70.0, abs=0.2)], log


def test_fourier_anti_phase_and_shifted_phase(fourier):
    figures, log = fourier
    assert figures["h1_anti"] == [pytest.approx(0.5, rel=5e-3)], log
    assert figures["hd3_anti"] == [pytest.approx(-40.0, abs=0.2)], log
    assert figures["h1_phase"] == [pytest.approx(0.5, rel=5e-3)], log
    assert figures["hd3_phase"] == [pytest.approx(-40.0, abs=0.2)], log


def test_fourier_garbled_window_fails(fourier_bad):
    figures, log = fourier_bad
    for case in ("missing_hz", "last_kept", "half_period", "short_signal"):
        assert case not in figures, log
    assert log.count("error: measure_fourier") == 4
    assert figures["repaired"] == [pytest.approx(0.5, rel=5e-3)], log
