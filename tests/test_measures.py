import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measures_common import BENCHES, INCLUDE, run_case, run_text  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "measures"

NS = 1e-9
HD3_ANALYSIS = re.compile(r"^\.tran .*?^\.endc\n", re.M | re.S)
HD3_MARK = "* hd3 bench analysis and control section\n"
HD3_WITHHELD = "hd3 withheld: vout_pp is not within 5 %"
HIGHGAIN_MARK = "* highgain bench analysis and control section\n"


def run_deck(name, folder):
    return run_case(CASES / name, folder)


def run_hd3(folder, amp, drop=()):
    analysis = HD3_ANALYSIS.search((BENCHES / "hd3.sp").read_text()).group(0)
    text = (CASES / "hd3_gate.sp").read_text().replace(HD3_MARK, analysis).replace(".param amp = 1", f".param amp = {amp}")
    for line in drop:
        text = text.replace(line, "")
    return run_text(text, "hd3_gate.sp", folder)


def run_highgain(folder):
    analysis = HD3_ANALYSIS.search((BENCHES / "highgain.sp").read_text()).group(0)
    text = (CASES / "highgain_steps.sp").read_text().replace(HIGHGAIN_MARK, analysis)
    return run_text(text, "highgain_steps.sp", folder)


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


@pytest.fixture(scope="module")
def steady(tmp_path_factory):
    return run_deck("steady.sp", tmp_path_factory.mktemp("steady"))


@pytest.fixture(scope="module")
def steady_bad(tmp_path_factory):
    return run_deck("steady_bad.sp", tmp_path_factory.mktemp("steady_bad"))


def test_benches_include_the_snippets():
    for bench, snippet in (("calibrate", "measure_settle.inc"), ("startup", "measure_settle.inc"),
                           ("hd3", "measure_fourier.inc"), ("hd3_g16", "measure_fourier.inc"),
                           ("highgain", "measure_steady.inc")):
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


@pytest.mark.parametrize("amp", [1.0, 0.96, 1.04])
def test_hd3_bench_prints_hd3_near_1vpp(tmp_path, amp):
    figures, log = run_hd3(tmp_path, amp)
    assert figures["vout_pp"] == [pytest.approx(amp, rel=5e-3)], log
    assert figures["hd3_dbc"] == [pytest.approx(-40.0, abs=0.2)], log
    assert HD3_WITHHELD not in log


@pytest.mark.parametrize("amp", [0.94, 1.06, 0.5, 2.0])
def test_hd3_bench_withholds_hd3_away_from_1vpp(tmp_path, amp):
    figures, log = run_hd3(tmp_path, amp)
    assert figures["vout_pp"] == [pytest.approx(amp, rel=5e-3)], log
    assert "hd3_dbc" not in figures, log
    assert HD3_WITHHELD in log


def test_hd3_bench_missing_output_fails(tmp_path):
    figures, log = run_hd3(tmp_path, 1.0, drop=("Vn3 outn n1 sin(0 {-amp / 400} 3meg)\n", "Rn outn 0 1k\n"))
    assert "vout_pp" not in figures, log
    assert "hd3_dbc" not in figures, log


def test_steady_known_times(steady):
    figures, log = steady
    # times from the record's first sample on a 5 ns grid
    assert figures["early_alone"] == [pytest.approx(1.5e-6, abs=1 * NS)], log
    assert figures["narrow_band"] == [pytest.approx(2.2e-6, abs=1 * NS)], log


def test_steady_later_signal_wins_in_both_orders(steady):
    figures, log = steady
    assert figures["late_second"] == [pytest.approx(2.2e-6, abs=1 * NS)], log
    assert figures["late_first"] == [pytest.approx(2.2e-6, abs=1 * NS)], log


def test_steady_band_follows_the_fraction(steady):
    figures, log = steady
    # 3 mV stays inside 1 % of a 0.5 to 0.7 V tone, and 9 mV inside 2 %
    assert figures["never_out"] == [0.0], log
    assert figures["wide_band"] == [0.0], log


def test_steady_missing_garbled_or_unsettled_input_fails(steady_bad):
    figures, log = steady_bad
    for case in ("missing_b", "negative_fraction", "broken_period", "short_record", "short_b", "unsettled"):
        assert case not in figures, log
    assert log.count("error: measure_steady needs") == 5
    assert log.count("error: measure_steady found") == 1
    assert figures["repaired"] == [pytest.approx(1.0e-6, abs=1 * NS)], log


def test_highgain_bench_reads_gain_and_both_steps(tmp_path):
    figures, log = run_highgain(tmp_path)
    assert figures["gain_vv"] == [pytest.approx(16.0, rel=2e-3)], log
    assert figures["gain_low_vv"] == [pytest.approx(4.0, rel=2e-3)], log
    # the fall first, then the rise, each from g16's crossing on a 5 ns grid
    assert figures["t_step_us"] == [pytest.approx(0.595, abs=6e-3), pytest.approx(1.295, abs=6e-3)], log


TRACK_STEP_MARK = "* track_step bench analysis and control section\n"


def run_track_step(folder, moving, vend, drop=()):
    analysis = HD3_ANALYSIS.search((BENCHES / "track_step.sp").read_text()).group(0)
    text = (CASES / "track_step_gate.sp").read_text().replace(TRACK_STEP_MARK, analysis)
    text = text.replace(".param moving = 0", f".param moving = {moving}").replace(".param vend = -4m", f".param vend = {vend}")
    for line in drop:
        text = text.replace(line, "")
    return run_text(text, "track_step_gate.sp", folder)


@pytest.mark.parametrize("moving, vend, moves, residual", [(0, -4e-3, 0, 1.0), (1, 4e-3, 1, 1.0), (0, 8e-3, 0, 2.0)])
def test_track_step_bench_reads_hold_and_residual(tmp_path, moving, vend, moves, residual):
    figures, log = run_track_step(tmp_path, moving, vend)
    assert figures["hold_moves"] == [moves], log
    assert figures["track_residual_mv"] == [pytest.approx(residual, abs=1e-3)]
    assert figures["step_pins_mv"] == [pytest.approx(4.0, abs=1e-3)]
    assert figures["trim_code"] == [-6]
    assert figures["t_done_us"] == [pytest.approx(20.255, abs=0.01)]


def test_track_step_bench_missing_output_fails(tmp_path):
    figures, log = run_track_step(tmp_path, 0, -4e-3, drop=("Von cm outn pwl(0 0 45u 0 46u 20m 100u 10m 115u {vend / 2} 125u {vend / 2})\n",))
    assert "track_residual_mv" not in figures
