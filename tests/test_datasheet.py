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
    ("track_step", "tt_sample_1", "track_step.dat"),
    ("model", "tt", "track_step.dat", "track_step_model.dat"),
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
        if spec.figure.split(".")[0] in ("model", "model_ugf", "track"):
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


def write_gds(path, width_um, height_um):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("zifamp_core")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width_um, height_um))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def make_build(root, population=True, gain16=()):
    spec_dir = root / "signoff" / "zifamp" / "spec"
    spec_dir.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec_dir / "values.csv")
    for source, target in (("logic_command.log", "logic/tt/command.log"),
                           ("model_params.inc", "model/tt/model_params.inc"),
                           ("flow_summary.txt", "flow/tt/flow/summary.txt")):
        (spec_dir / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, spec_dir / target)
    write_gds(root / "gds" / "zifamp_core.gds", 233.31, 176.61)
    for corner in gain16:
        for bench, name in (("openloop", "openloop_ac"), ("noise", "noise_input")):
            target = spec_dir / bench / corner / f"{name}_g16.dat"
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / f"{name}.dat", target)
    for bench, folder, name, *case in CURVES:
        for corner in datasheet.CORNERS:
            target = spec_dir / bench / folder.format(corner=corner) / name
            target.parent.mkdir(parents=True, exist_ok=True)
            if not target.exists():
                shutil.copy(CASES / (case[0] if case else name), target)
    if population:
        for corner in datasheet.CORNERS:
            target = spec_dir / "model" / corner / "population.csv"
            target.parent.mkdir(parents=True, exist_ok=True)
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
    for name in ("openloop", "noise", "calibration", "hd3", "tracking", "tracking_model", "rejection", "population"):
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


def test_whole_datasheet_takes_its_facts_from_the_run(tmp_path):
    make_build(tmp_path / "build")
    status, out = run_main(tmp_path / "build", tmp_path)
    assert status == 0
    text = out.read_text()
    assert "done rises 19.25 us after en" in text
    assert "which is 0.0062 with Ron of 13.8 ohm" in text
    assert "zifamp_core, of 233.3 x 176.6 um" in text
    assert "19.3 us" not in text and "50 ohm" not in text
    assert "| highgain | input |" in text and "| g16 | input |" in text and "| g16 | output |" in text


def test_whole_datasheet_says_plainly_that_gain16_is_missing(tmp_path):
    make_build(tmp_path / "build")
    status, out = run_main(tmp_path / "build", tmp_path)
    text = out.read_text()
    assert status == 0
    assert "has no gain-16 rows, so the gain-16 column is not given" in text
    assert "has no open-loop gain and phase at gain 16 at tt, ss_cold, ss_hot, ff_cold, so that figure is not drawn" in text
    assert "has no input-referred noise at gain 16 at tt, ss_cold, ss_hot, ff_cold" in text
    assert "noise_g16.png" not in text


def test_whole_datasheet_draws_the_gain16_curves(tmp_path):
    make_build(tmp_path / "build", gain16=datasheet.CORNERS)
    status, out = run_main(tmp_path / "build", tmp_path)
    text = out.read_text()
    assert status == 0
    assert "(datasheet/noise_g16.png)" in text and "(datasheet/openloop_g16.png)" in text
    assert "at gain 16 at" not in text


def test_whole_datasheet_names_gain16_corners_missing(tmp_path):
    make_build(tmp_path / "build", gain16=("tt", "ss_hot"))
    status, out = run_main(tmp_path / "build", tmp_path)
    text = out.read_text()
    assert status == 0
    assert "has no input-referred noise at gain 16 at ss_cold, ff_cold, so that figure shows the other corners" in text


def test_whole_datasheet_without_run_facts_fails(tmp_path):
    for missing in ("logic/tt/command.log", "model/tt/model_params.inc", "flow/tt/flow/summary.txt"):
        root = tmp_path / missing.split("/")[0]
        spec_dir = make_build(root / "build")
        (spec_dir / missing).unlink()
        status, _ = run_main(root / "build", root)
        assert status == 1
    root = tmp_path / "gds"
    make_build(root / "build")
    (root / "build" / "gds" / "zifamp_core.gds").unlink()
    assert run_main(root / "build", root)[0] == 1


def test_flow_corner_names_the_least_slack_either_way(tmp_path):
    for name, expected in (("flow_summary.txt", "fast corner, hold"), ("flow_summary_slow.txt", "slow corner, setup")):
        target = tmp_path / name / "flow" / "tt" / "summary.txt"
        target.parent.mkdir(parents=True)
        shutil.copy(CASES / name, target)
        assert datasheet.flow_corner(tmp_path / name) == expected
    garbled = tmp_path / "garbled" / "flow" / "tt" / "summary.txt"
    garbled.parent.mkdir(parents=True)
    shutil.copy(CASES / "flow_summary_garbled.txt", garbled)
    with pytest.raises(datasheet.DataError):
        datasheet.flow_corner(tmp_path / "garbled")


def test_done_time_known_answer_and_missing(tmp_path):
    target = tmp_path / "logic" / "tt" / "command.log"
    target.parent.mkdir(parents=True)
    shutil.copy(CASES / "logic_command.log", target)
    assert datasheet.done_time(tmp_path) == pytest.approx(19.252)
    target.write_text("check zero done time: FAIL (done 22.000 us after en, expected 19.0 to 19.6)\n")
    with pytest.raises(datasheet.DataError):
        datasheet.done_time(tmp_path)


def test_routed_logic_has_no_typical_and_names_its_corner(specs):
    results = results_for(specs, [datasheet.Value("flow_slack", "tt", 0.134, "ns", "schematic")])
    lines = datasheet.characteristics_table(specs, results, "fast corner, hold")
    slack = next(line for line in lines if line.startswith("| Worst setup and hold slack"))
    assert "| 0.134 |  | 0.134 | ns | fast corner, hold | routed logic |" in slack


def test_gain16_table_beside_gain4():
    specs = [
        datasheet.Spec("function", "function.gain_vv", "Gain at every corner", "V/V", 3.88, 4.12, False),
        datasheet.Spec("function_g16", "highgain.gain_vv", "Gain 16 at every corner", "V/V", 15.52, 16.48, False),
        datasheet.Spec("offset_stage", "calibrate.vos_stage_uv", "Whole-stage offset", "uV", None, 1000, False),
        datasheet.Spec("pm_diff_g16", "stability.pm_dm_deg", "Phase margin at gain 16", "deg", 55, None, False),
    ]
    results = datasheet.summaries(specs, datasheet.read_values(CASES / "values_g16.csv")[:5])
    lines = datasheet.gain16_table(specs, results)
    gain = next(line for line in lines if line.startswith("| Gain 16 at every corner"))
    assert "| 15.52 to 16.48 | 3.97 | 15.6 | 15.8 | 15.8 | V/V | ss_hot |" in gain
    offset = next(line for line in lines if line.startswith("| Whole-stage offset"))
    assert "| at most 1000 |  | 310 | 310 (tt sample 1) | 310 |" in offset
    assert not any(line.startswith("| Phase margin at gain 16") for line in lines)
    main = datasheet.characteristics_table(specs, results)
    assert not any("Gain 16" in line for line in main)
    assert datasheet.gain16_table(specs, datasheet.summaries(specs, [])) == []


def test_row_without_a_unit_reads_and_must_match(tmp_path, specs):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntrack_quiet,tt,4.0,,schematic\ntrack_quiet,ss_hot,8.0,,schematic\n")
    values = datasheet.read_values(path)
    assert [(v.unit, v.value) for v in values] == [("", 4.0), ("", 8.0)]
    result = results_for(specs, values)["track_quiet"]
    assert (result.worst, result.worst_where) == (8.0, "ss_hot")
    path.write_text("row,where,value,unit,netlist\ntrack_quiet,tt,4.0,count,schematic\n")
    with pytest.raises(datasheet.DataError):
        results_for(specs, datasheet.read_values(path))
