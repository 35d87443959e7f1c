import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

CURVES = [
    ("openloop", "{corner}", "openloop_ac.dat"),
    ("noise", "{corner}", "noise_input.dat"),
    ("calibrate", "tt_sample_1", "calibrate_tran.dat"),
    ("hd3sweep", "tt", "hd3_sweep.dat"),
    ("rejection", "tt_sample_1", "rejection_ac.dat"),
    ("rejection", "tt_sample_2", "rejection_ac.dat"),
]


@pytest.fixture(scope="module")
def specs():
    return datasheet.read_specs()


def spec_named(specs, name):
    return next(spec for spec in specs if spec.name == name)


def results_for(specs, values):
    return datasheet.summaries(specs, values)


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_min_max_typ_and_worst_known_values(specs, order):
    values = datasheet.read_values(CASES / "values.csv")
    if order == "reversed":
        values = values[::-1]
    results = results_for(specs, values)

    noise = results["noise_1mhz"]
    assert (noise.least, noise.typical, noise.greatest) == (8.75, 10.5, 12.5)
    assert (noise.worst, noise.worst_where) == (12.5, "ss_hot")

    ugf = results["ugf"]
    assert (ugf.least, ugf.typical, ugf.greatest) == (43, 57, 80)
    assert (ugf.worst, ugf.worst_where) == (43, "ss_hot")

    gain = results["dc_gain"]
    assert (gain.typical, gain.typical_where) == (60.4, "tt vicm=0.2")
    assert (gain.worst, gain.worst_where) == (58.2, "ss_hot vicm=0.2")
    assert (gain.least, gain.greatest) == (58.2, 62.1)

    # both limits: ff_cold is 0.01 from the upper one, ss_hot 0.02 from the lower
    function = results["function"]
    assert (function.worst, function.worst_where) == (4.11, "ff_cold")

    offset = results["offset_cal"]
    assert (offset.typical, offset.typical_where) == (150, "tt sample 1")
    assert (offset.worst, offset.worst_where) == (270, "ss_hot sample 1")

    assert results["comp_offset"].typical == 1.6
    assert results["dc_gain_ff_hot"].typical is None
    assert results["model_ugf"] is None
    assert results["flow_slack"] is None


def test_table_marks_rows_not_in_run_and_sources(specs):
    results = results_for(specs, datasheet.read_values(CASES / "values.csv"))
    lines = datasheet.characteristics_table(specs, results)
    by_row = {line.split(" | ")[0].lstrip("| "): line for line in lines[2:]}
    model = next(line for about, line in by_row.items() if about.startswith("Verilog-A model's unity-gain"))
    assert model.count(datasheet.NOT_IN_RUN) == 3 and model.endswith("| model |")
    noise = next(line for about, line in by_row.items() if about.startswith("Input-referred differential noise at 1"))
    assert "| 8.75 | 10.5 | 12.5 | nV/rtHz | ss_hot | extracted core |" in noise
    comparator = next(line for about, line in by_row.items() if about.startswith("Comparator input offset"))
    assert comparator.endswith("| schematic |")
    slack = next(line for about, line in by_row.items() if about.startswith("Worst setup and hold slack"))
    assert slack.endswith("| routed logic |")
    gain = next(line for about, line in by_row.items() if about.startswith("Open-loop DC gain, loaded"))
    assert "| 60.4 (tt vicm=0.2) |" in gain


def test_every_row_has_a_source(specs):
    for spec in specs:
        source = datasheet.source_of(spec)
        if spec.figure.split(".")[0] in ("model", "model_ugf"):
            assert source == datasheet.MODEL
        elif spec.figure.startswith("logic."):
            assert source == datasheet.RTL
        elif spec.figure.startswith("flow."):
            assert source == datasheet.ROUTED
        elif spec.figure.split(".")[0] in ("comparator", "dacsteps"):
            assert source == datasheet.SCHEMATIC
        else:
            assert source == datasheet.CORE


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short.csv", "missing.csv", "population.csv"])
def test_garbled_or_missing_values_fail(name):
    with pytest.raises(datasheet.DataError):
        datasheet.read_values(CASES / name)


def test_unit_other_than_the_row_fails(specs):
    with pytest.raises(datasheet.DataError):
        results_for(specs, datasheet.read_values(CASES / "values_unit.csv"))


def test_unknown_row_fails(specs):
    values = [datasheet.Value("no_such_row", "tt", 1.0, "dB", "schematic")]
    with pytest.raises(datasheet.DataError):
        results_for(specs, values)


def test_unknown_corner_fails(specs):
    values = [datasheet.Value("ugf", "sf_hot", 50.0, "MHz", "schematic")]
    with pytest.raises(datasheet.DataError):
        results_for(specs, values)


def test_trim_code_sign_and_weights():
    table = datasheet.read_columns(CASES / "calibrate_tran.dat",
                                   ["time", "vdd", "outp", "outn", "done", "t5", "t4", "t3", "t2", "t1", "t0"])
    code = datasheet.trim_code(table)
    assert code[0] == 0
    assert code[-1] == -5
    table["t5"] = np.zeros_like(table["t5"])
    assert datasheet.trim_code(table)[-1] == 5


def test_population_known_and_garbled():
    population = datasheet.read_population(CASES / "population.csv", min_draws=6)
    assert population["vos_cal_uv"][1] == 120.4
    assert list(population["code"]) == [3, -9, 0, -2, 12, -5]
    with pytest.raises(datasheet.DataError):
        datasheet.read_population(CASES / "population.csv", min_draws=7)
    with pytest.raises(datasheet.DataError):
        datasheet.read_population(CASES / "population_garbled.csv", min_draws=1)


def test_missing_curve_fails(tmp_path):
    source = datasheet.Source(tmp_path, "test run")
    with pytest.raises(datasheet.DataError):
        datasheet.find_curve([source], "openloop", "tt", "openloop_ac.dat", ["frequency", "adb", "phase_deg"])


def test_garbled_curve_fails(tmp_path):
    path = tmp_path / "noise" / "tt" / "noise_input.dat"
    path.parent.mkdir(parents=True)
    path.write_text("frequency inoise_spectrum\n1e4 1e-8\n2e4 nan\n3e4 1e-8\n")
    with pytest.raises(datasheet.DataError):
        datasheet.find_curve([datasheet.Source(tmp_path, "test run")], "noise", "tt", "noise_input.dat",
                             ["frequency", "inoise_spectrum"])


def make_build(root, population=True):
    spec_dir = root / "signoff" / "zifamp" / "spec"
    spec_dir.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec_dir / "values.csv")
    for bench, folder, name in CURVES:
        for corner in datasheet.CORNERS:
            target = spec_dir / bench / folder.format(corner=corner) / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / name, target)
    if population:
        for corner in datasheet.CORNERS:
            target = spec_dir / "model" / corner / "population.csv"
            target.parent.mkdir(parents=True)
            shutil.copy(CASES / "population.csv", target)
    return spec_dir


def run_main(build, tmp_path, *extra):
    out = tmp_path / "doc" / "datasheet.md"
    out.parent.mkdir(exist_ok=True)
    status = datasheet.main([str(build), "--label", "test run of commit 0000000", "--out", str(out),
                             "--plots", str(tmp_path / "doc" / "datasheet"), "--min-draws", "6", *extra])
    return status, out


def test_whole_datasheet(tmp_path):
    make_build(tmp_path / "build")
    status, out = run_main(tmp_path / "build", tmp_path)
    assert status == 0
    text = out.read_text()
    assert "generated by doc/datasheet.py from the test run of commit 0000000." in text
    assert datasheet.NOT_IN_RUN in text
    assert "Simulated on the Verilog-A model, test run of commit 0000000." in text
    for name in ("openloop", "noise", "calibration", "hd3", "rejection", "population"):
        png = tmp_path / "doc" / "datasheet" / f"{name}.png"
        assert png.is_file() and png.stat().st_size < 100_000
        assert f"(datasheet/{name}.png)" in text
    assert "on 2 fixed-seed mismatch samples" in text


def test_whole_datasheet_missing_curve_fails(tmp_path):
    spec_dir = make_build(tmp_path / "build")
    (spec_dir / "noise" / "ss_hot" / "noise_input.dat").unlink()
    status, _ = run_main(tmp_path / "build", tmp_path)
    assert status == 1


def test_curves_from_sims_are_named(tmp_path):
    spec_dir = make_build(tmp_path / "build")
    sims = tmp_path / "sims" / "hd3sweep" / "spec" / "hd3sweep"
    shutil.copytree(spec_dir / "hd3sweep", sims)
    shutil.rmtree(spec_dir / "hd3sweep")
    status, out = run_main(tmp_path / "build", tmp_path, "--sims", str(tmp_path / "sims"),
                           "--sims-label", "test sims")
    assert status == 0
    text = out.read_text()
    assert "with the curves that run does not record taken from the test sims" in text
    hd3 = next(line for line in text.splitlines() if line.startswith("*Figure") and "Third harmonic" in line)
    assert hd3.endswith("test sims.*")


def test_missing_population_fails_unless_allowed(tmp_path):
    make_build(tmp_path / "build", population=False)
    status, out = run_main(tmp_path / "build", tmp_path)
    assert status == 1
    status, out = run_main(tmp_path / "build", tmp_path, "--allow-missing")
    assert status == 0
    text = out.read_text()
    assert "not drawn" in text
    assert "population.png" not in text
