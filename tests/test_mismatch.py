import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mismatch"

spec = importlib.util.spec_from_file_location("mismatch_report", ROOT / "mismatch" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

CALIBRATE = ("vos_pre_uv", "vos_ota_uv")


def test_statistics_known_answer():
    stats = report.statistics([1000.0, 2000.0, 3000.0, 4000.0])
    assert stats["count"] == 4
    assert stats["mean"] == pytest.approx(2500.0)
    assert stats["sigma"] == pytest.approx(1290.994, rel=1e-6)
    assert stats["rms"] == pytest.approx(2738.613, rel=1e-6)
    assert stats["worst"] == 4000.0


@pytest.mark.parametrize("values, worst", [
    ([1.0, -3.0, 2.0], -3.0),
    ([-1.0, 3.0, -2.0], 3.0),
    ([2.0, -3.0, 1.0], -3.0),
    ([-2.0, 3.0, -1.0], 3.0),
])
def test_worst_is_largest_magnitude_with_its_sign(values, worst):
    assert report.statistics(values)["worst"] == worst


def test_rms_of_magnitudes_is_signed_sigma_for_zero_mean():
    signed = [-2.0, -1.0, 1.0, 2.0]
    assert report.statistics([abs(v) for v in signed])["rms"] == pytest.approx(
        report.statistics(signed)["sigma"] * (3 / 4) ** 0.5)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_statistics_refuses_bad_values(values):
    with pytest.raises(report.DataError):
        report.statistics(values)


def test_read_run_known_answer():
    values = report.read_run(CASES / "good", "calibrate", "tt", 4, CALIBRATE)
    assert values["vos_pre_uv"] == [1000.0, 2000.0, 3000.0, 4000.0]
    assert values["vos_ota_uv"] == [100.0, -300.0, 200.0, 10.0]
    assert report.statistics(values["vos_ota_uv"])["worst"] == -300.0


def test_read_run_takes_every_value_of_a_sample():
    values = report.read_run(CASES / "good", "dacsteps", "tt", 2, ("dnl_lsb",))
    stats = report.statistics(values["dnl_lsb"])
    assert stats["count"] == 6
    assert stats["mean"] == pytest.approx(0.35)
    assert stats["worst"] == pytest.approx(0.6)


@pytest.mark.parametrize("folder, samples, message", [
    ("good", 5, "missing"),
    ("good", 3, "more samples"),
    ("garbled", 2, "has no number"),
    ("unprinted", 1, "vos_ota_uv not printed"),
    ("absent", 1, "missing"),
])
def test_read_run_fails(folder, samples, message):
    with pytest.raises(report.DataError, match=message):
        report.read_run(CASES / folder, "calibrate", "tt", samples, CALIBRATE)


def test_nan_fails_in_statistics():
    values = report.read_run(CASES / "nan", "calibrate", "tt", 1, CALIBRATE)
    with pytest.raises(report.DataError):
        report.statistics(values["vos_pre_uv"])


def test_report_without_runs_fails(tmp_path):
    code = report.main(["--no-run", "--out", str(tmp_path), "--doc", str(tmp_path / "m.md"),
                        "--plot", str(tmp_path / "m.png")])
    assert code == 1
    assert not (tmp_path / "m.md").exists()


def test_netlist_source(tmp_path):
    config = tmp_path / "zifamp.toml"
    config.write_text('[[cell]]\nname = "zifamp_core"\nschematic = ["a.spice"]\n')
    assert report.netlist_source(config) == "the schematics"
    config.write_text('[[cell]]\nname = "zifamp_core"\nlayout = "build/gds/zifamp_core.gds"\n')
    assert report.netlist_source(config).startswith("the extracted layout of zifamp_core")
