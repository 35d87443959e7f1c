#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "zifamp.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
POPULATION_HEADER = ["vos_pre_uv", "vos_cal_uv", "code"]
MIN_DRAWS = 1000
NOT_IN_RUN = "not in this run"

CORE = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"
RTL = "RTL"
ROUTED = "routed logic"

# where each row's figure comes from; the OTA and CMFB core is simulated from its extraction wherever a bench holds it
SOURCES = {
    "noise_1mhz": CORE,
    "noise_100khz": CORE,
    "offset_cal": CORE,
    "trim_cover": CORE,
    "dc_gain": CORE,
    "dc_gain_ff_hot": CORE,
    "ugf": CORE,
    "pm_diff": CORE,
    "pm_cmfb": CORE,
    "pm_cm1": CORE,
    "pm_cm1_ring": CORE,
    "cal_time": CORE,
    "supply_current": CORE,
    "function_tt": CORE,
    "function": CORE,
    "startup": CORE,
    "hd3": CORE,
    "cm_startup": CORE,
    "cm_calibrate": CORE,
    "cm_function": CORE,
    "cm_trim": CORE,
    "function_g16": CORE,
    "gain_step": CORE,
    "pm_diff_g16": CORE,
    "pm_cmfb_g16": CORE,
    "noise_1mhz_g16": CORE,
    "offset_stage": CORE,
    "hd3_g16": CORE,
    "comp_offset": SCHEMATIC,
    "comp_offset_chop": SCHEMATIC,
    "comp_chop_inverts": SCHEMATIC,
    "comp_decision": SCHEMATIC,
    "comp_decision_neg": SCHEMATIC,
    "comp_correct": SCHEMATIC,
    "dac_dnl": SCHEMATIC,
    "dac_half": SCHEMATIC,
    "model_ugf": MODEL,
    "model_ugf_alone": MODEL,
    "model_offset": MODEL,
    "track_settle": MODEL,
    "track_settle_g16": MODEL,
    "track_quiet": MODEL,
    "track_hold": MODEL,
    "trim_lsb": CORE,
    "logic_bench": RTL,
    "logic_reset": RTL,
    "flow_slack": ROUTED,
    "flow_violations": ROUTED,
    "track_step_hold": CORE,
    "track_step": CORE,
    "track_spur": CORE,
}

# gain-16 rows, beside the gain-4 row of the same figure where there is one
GAIN16_TWINS = {
    "function_g16": "function",
    "pm_diff_g16": "pm_diff",
    "pm_cmfb_g16": "pm_cmfb",
    "noise_1mhz_g16": "noise_1mhz",
    "hd3_g16": "hd3",
    "offset_stage": None,
    "gain_step": None,
    "track_settle_g16": "track_settle",
}

SOURCE_WORDS = {
    CORE: "the extracted core (capacitance only) with the other blocks as schematics",
    SCHEMATIC: "the schematics",
    MODEL: "the Verilog-A model",
}


class DataError(Exception):
    pass


@dataclass
class Spec:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Summary:
    least: float
    greatest: float
    typical: float | None
    typical_where: str
    worst: float
    worst_where: str


@dataclass
class Source:
    spec_dir: Path
    label: str


@dataclass
class Curve:
    path: Path
    label: str
    table: dict = field(default_factory=dict)


def read_specs(config=CONFIG):
    specs = []
    seen = set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        data = tomllib.loads(path.read_text())
        if "include" in data:
            load(ROOT / data["include"])
        for entry in data.get("spec", []):
            specs.append(Spec(entry["name"], entry["figure"], entry.get("about", entry["name"]),
                              entry.get("unit", ""), entry.get("min"), entry.get("max"),
                              bool(entry.get("stretch", False))))

    load(Path(config))
    for spec in specs:
        if spec.name not in SOURCES:
            raise DataError(f"row {spec.name} has no source in the datasheet's table")
    return specs


def source_of(spec):
    return SOURCES[spec.name]


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DataError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        # a row that states no unit has an empty one, which summarize holds to the row's own
        if len(fields) != len(VALUES_HEADER) or not all(fields[i].strip() for i in (0, 1, 4)):
            raise DataError(f"{path}:{number}: expected {len(VALUES_HEADER)} fields, got {fields}")
        try:
            value = float(fields[2])
        except ValueError:
            raise DataError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: value {fields[2]} is not finite")
        values.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    if not values:
        raise DataError(f"{path}: no values")
    return values


def corner_of(where):
    return where.replace(",", " ").split()[0]


def margin(spec, value):
    margins = []
    if spec.low is not None:
        margins.append(value - spec.low)
    if spec.high is not None:
        margins.append(spec.high - value)
    return min(margins) if margins else 0.0


def pick_worst(spec, values):
    return min(values, key=lambda item: margin(spec, item.value))


def summarize(spec, values):
    if not values:
        return None
    for item in values:
        if item.unit != spec.unit:
            raise DataError(f"row {spec.name}: unit {item.unit} where the row states {spec.unit}")
        if corner_of(item.where) not in CORNERS:
            raise DataError(f"row {spec.name}: {item.where!r} names no known corner")
    worst = pick_worst(spec, values)
    nominal = [item for item in values if item.where == "tt"]
    at_tt = nominal or [item for item in values if corner_of(item.where) == "tt"]
    typical = pick_worst(spec, at_tt) if at_tt else None
    return Summary(
        least=min(item.value for item in values),
        greatest=max(item.value for item in values),
        typical=typical.value if typical else None,
        typical_where=typical.where if typical else "",
        worst=worst.value,
        worst_where=worst.where,
    )


def summaries(specs, values):
    known = {spec.name for spec in specs}
    for item in values:
        if item.row not in known:
            raise DataError(f"values.csv holds row {item.row}, which the configuration does not state")
    return {spec.name: summarize(spec, [item for item in values if item.row == spec.name]) for spec in specs}


def read_columns(path, names, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != names:
        raise DataError(f"{path}: header is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if len(row) != len(names) or not all(math.isfinite(x) for x in row):
            raise DataError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(row)
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {min_rows} expected")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DataError(f"{path}: {names[0]} does not rise")
    return {name: table[:, index] for index, name in enumerate(names)}


def find_curve(sources, bench, folder, name, columns, min_rows=2):
    """Every folder that matches, from the first source that has any."""
    for source in sources:
        paths = sorted((source.spec_dir / bench).glob(f"{folder}/{name}"))
        if paths:
            return [Curve(path, source.label, read_columns(path, columns, min_rows)) for path in paths]
    searched = ", ".join(str(source.spec_dir / bench / folder / name) for source in sources)
    raise DataError(f"curve {name} of {bench} at {folder} missing (looked for {searched})")


def find_optional_curves(sources, bench, name, columns, min_rows=2):
    """the curve at each corner where a source has it, and the corners where none has"""
    found, missing = {}, []
    for corner in CORNERS:
        try:
            found[corner] = find_curve(sources, bench, corner, name, columns, min_rows)[0]
        except DataError as error:
            if "missing" not in str(error):
                raise
            missing.append(corner)
    return found, missing


def read_population(path, min_draws=MIN_DRAWS):
    path = Path(path)
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != POPULATION_HEADER:
        raise DataError(f"{path}: header is not {','.join(POPULATION_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        try:
            row = [float(text) for text in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {fields}") from None
        if len(row) != 3 or not all(math.isfinite(x) for x in row):
            raise DataError(f"{path}:{number}: expected three finite numbers")
        if row[2] != round(row[2]) or abs(row[2]) > 31:
            raise DataError(f"{path}:{number}: code {fields[2]} is not a 6-bit sign-magnitude code")
        rows.append(row)
    if len(rows) < min_draws:
        raise DataError(f"{path}: {len(rows)} draws, at least {min_draws} expected")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(POPULATION_HEADER)}


def find_population(spec_dir, min_draws=MIN_DRAWS):
    found, missing = {}, []
    for corner in CORNERS:
        path = spec_dir / "model" / corner / "population.csv"
        if path.is_file():
            found[corner] = read_population(path, min_draws)
        else:
            missing.append(corner)
    return found, missing


@dataclass
class Facts:
    done_us: float
    ron_ohm: float
    rin_ohm: float
    core_um: tuple
    flow_where: str


def done_time(spec_dir):
    """time of done after en in the logic bench's zero-offset case"""
    for path in sorted((spec_dir / "logic").glob("**/command.log")):
        for line in path.read_text().splitlines():
            if line.startswith("check zero done time: pass (done "):
                return float(line.split()[6])
    raise DataError(f"no passing done time of the logic bench's zero case under {spec_dir / 'logic'}")


def model_param(spec_dir, name):
    path = spec_dir / "model" / "tt" / "model_params.inc"
    if not path.is_file():
        raise DataError(f"{path}: missing")
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] == f"zm_{name}":
            try:
                return float(words[2])
            except ValueError:
                raise DataError(f"{path}: zm_{name} {words[2]!r} is not a number") from None
    raise DataError(f"{path}: no zm_{name}")


def core_size(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise DataError(f"{gds}: missing")
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width(), box.height()


def flow_corner(spec_dir):
    """the kit corner and check of the routed logic's worst slack, from the flow's summary"""
    paths = sorted((spec_dir / "flow").glob("**/summary.txt"))
    if not paths:
        raise DataError(f"no flow summary under {spec_dir / 'flow'}")
    slacks = {}
    for line in paths[0].read_text().splitlines():
        words = line.replace(",", "").split()
        if len(words) == 10 and words[1] == "corner:" and words[2:4] == ["setup", "slack"]:
            try:
                slacks[f"{words[0]} corner, setup"] = float(words[4])
                slacks[f"{words[0]} corner, hold"] = float(words[8])
            except ValueError:
                raise DataError(f"{paths[0]}: garbled line {line!r}") from None
    if len(slacks) != 4:
        raise DataError(f"{paths[0]}: expected the slow and fast corners' setup and hold slack")
    return min(slacks, key=slacks.get)


def run_facts(spec_dir, gds):
    return Facts(done_time(spec_dir), model_param(spec_dir, "ron"), model_param(spec_dir, "rin"), core_size(gds),
                 flow_corner(spec_dir))


def trim_code(table):
    high = np.column_stack([table[f"t{bit}"] for bit in range(5, -1, -1)]) > 0.5 * table["vdd"][:, None]
    magnitude = high[:, 1:] @ np.array([16, 8, 4, 2, 1])
    return np.where(high[:, 0], -magnitude, magnitude)


def figure_axes(rows=1):
    figure, axes = plt.subplots(rows, 1, sharex=True, figsize=(6, 3.5), dpi=100)
    for axis in np.atleast_1d(axes):
        axis.grid(alpha=0.3, which="both")
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise DataError(f"{path}: {path.stat().st_size} bytes, larger than 100 kB")


def plot_openloop(curves, path):
    figure, (gain, phase) = figure_axes(2)
    for corner, curve in curves.items():
        gain.semilogx(curve.table["frequency"], curve.table["adb"], lw=1, label=corner)
        phase.semilogx(curve.table["frequency"], curve.table["phase_deg"], lw=1)
    gain.set_ylabel("gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7, ncol=4)
    save(figure, path)


def plot_noise(curves, path):
    figure, axis = figure_axes()
    for corner, curve in curves.items():
        axis.semilogx(curve.table["frequency"], curve.table["inoise_spectrum"] * 1e9, lw=1, label=corner)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=7, ncol=4)
    save(figure, path)


def plot_calibration(curve, path):
    table = curve.table
    time_us = table["time"] * 1e6
    figure, (outputs, code, done) = plt.subplots(3, 1, sharex=True, figsize=(6, 3.5), dpi=100,
                                                 gridspec_kw={"height_ratios": [2, 1.2, 0.8]})
    outputs.plot(time_us, table["outp"], lw=0.8, label="outp")
    outputs.plot(time_us, table["outn"], lw=0.8, label="outn")
    outputs.set_ylabel("V")
    outputs.legend(fontsize=7, loc="lower right")
    code.step(time_us, trim_code(table), where="post", lw=0.8)
    code.set_ylabel("code")
    done.plot(time_us, table["done"], lw=0.8)
    done.set_ylabel("done (V)")
    done.set_xlabel("time (us)")
    for axis in (outputs, code, done):
        axis.grid(alpha=0.3)
    save(figure, path)


def plot_step_record(time, signal, label, code, start_us, path):
    """a tracking record from start_us on, since the search's open-loop decisions before it would set the scale"""
    time_us = time * 1e6
    shown = time_us >= start_us
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.5), dpi=100,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time_us[shown], signal[shown], lw=0.8)
    upper.set_ylabel(label)
    lower.step(time_us[shown], code[shown], where="post", lw=0.8)
    lower.set_ylabel("code")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    save(figure, path)


def plot_tracking(curve, path):
    table = curve.table
    plot_step_record(table["time"], table["vout"] * 1e3, "outp - outn (mV)", trim_code(table), 21, path)


def plot_model_tracking(curve, path):
    table = curve.table
    plot_step_record(table["time"], table["offset_pins"] * 1e3, "offset at pins (mV)", table["code"], 20, path)


def plot_population(population, path, limit):
    figure, axis = figure_axes()
    top = max(np.max(np.abs(table["vos_cal_uv"])) for table in population.values())
    if limit is not None:
        top = max(top, limit)
        for edge in (-limit, limit):
            axis.axvline(edge, color="black", ls="--", lw=0.8, label="limit" if edge > 0 else None)
    bins = np.linspace(-1.05 * top, 1.05 * top, 41)
    for corner, table in population.items():
        axis.hist(table["vos_cal_uv"], bins=bins, histtype="step", label=f"{corner}, {len(table['code'])} draws")
    axis.set_xlabel("Vos after calibration (uV)")
    axis.set_ylabel("draws")
    axis.legend(fontsize=7)
    save(figure, path)


def plot_hd3(curve, path, limit):
    figure, axis = figure_axes()
    axis.plot(curve.table["vout_pp"], curve.table["hd3_dbc"], marker="o", ms=3, lw=1)
    if limit is not None:
        axis.plot([1.0], [limit], marker="x", color="black", ls="none", label=f"stretch limit {limit:g} dBc at 1 Vpp")
        axis.legend(fontsize=7)
    axis.set_xlabel("differential output (Vpp)")
    axis.set_ylabel("HD3 (dBc)")
    save(figure, path)


def plot_rejection(curves, path):
    figure, axis = figure_axes()
    for index, curve in enumerate(curves):
        first = index == 0
        axis.semilogx(curve.table["frequency"], curve.table["cmrr_db"], color="C0", lw=0.7,
                      label="CMRR" if first else None)
        axis.semilogx(curve.table["frequency"], curve.table["psrr_db"], color="C1", lw=0.7,
                      label="PSRR from vdd" if first else None)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.legend(fontsize=7)
    save(figure, path)


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit_text(spec):
    if spec.low is not None and spec.high is not None:
        text = f"{spec.low:g} to {spec.high:g}"
    elif spec.low is not None:
        text = f"at least {spec.low:g}"
    elif spec.high is not None:
        text = f"at most {spec.high:g}"
    else:
        text = ""
    return f"{text} (stretch)" if spec.stretch else text


def row_cells(spec, summary, flow_where=""):
    if summary is None:
        return [NOT_IN_RUN, NOT_IN_RUN, NOT_IN_RUN, spec.unit, ""]
    # the flow times the logic at the kit's own corners, so tt names no corner of it
    if source_of(spec) == ROUTED:
        where = flow_where if spec.name == "flow_slack" else ""
        return [number(summary.least), "", number(summary.greatest), spec.unit, where]
    typical = number(summary.typical) if summary.typical is not None else "no tt run"
    if summary.typical is not None and summary.typical_where != "tt":
        typical += f" ({summary.typical_where})"
    return [number(summary.least), typical, number(summary.greatest), spec.unit, summary.worst_where]


def characteristics_table(specs, results, flow_where=""):
    lines = [
        "| Parameter | Limit | Min | Typ (tt) | Max | Unit | Worst at | Source |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        if spec.name in GAIN16_TWINS:
            continue
        about = spec.about.replace("|", "\\|")
        cells = row_cells(spec, results[spec.name], flow_where)
        lines.append(f"| {about} | {limit_text(spec)} | " + " | ".join(cells) + f" | {source_of(spec)} |")
    return lines


def gain16_table(specs, results):
    """rows at gain 16 beside the typical value of the same figure at gain 4; empty when the run has none"""
    by_name = {spec.name: spec for spec in specs}
    rows = [spec for spec in specs if spec.name in GAIN16_TWINS and results.get(spec.name) is not None]
    if not rows:
        return []
    lines = [
        "| Parameter | Limit | Typ (tt) at gain 4 | Min | Typ (tt) | Max | Unit | Worst at | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for spec in rows:
        twin = GAIN16_TWINS[spec.name]
        gain4 = ""
        if twin in by_name and results.get(twin) is not None and results[twin].typical is not None:
            gain4 = number(results[twin].typical)
        about = spec.about.replace("|", "\\|")
        cells = row_cells(spec, results[spec.name])
        lines.append(f"| {about} | {limit_text(spec)} | {gain4} | " + " | ".join(cells) + f" | {source_of(spec)} |")
    return lines


DIAGRAM = """\
mixer, 100 ohm a side                 Rf 4 or 16 kohm
inp -- Rin 1 kohm --+-------------------------------+
                    gp --+   Ssh shorts gp and gn    |                 zifamp_fbnet
inn -- Rin 1 kohm --+ gn +   while sh is high        |
                         |  +------ zifamp_core -----+-----------+
                         +--+ OTA  PMOS pair, cascoded NMOS loads +-- outp --+-- 1 pF, comparator
                            |      Miller Cc + Rz, NMOS stage 2   +-- outn --+
                            | CMFB rppd sense, error amplifier    +-- vcmref 0.6 V
     trimp, trimn --------->+-------------------------------------+
zifamp_bias   ibias (10 uA) -> ib_ota (20 uA), ib_cmfb (10 uA), ib_trim (10 uA), off while en is low
zifamp_trim   t5 (sign), t4..t0 (magnitude), half -> current into trimp or trimn
zifamp_comp   StrongARM behind chop switches, reads outp and outn on cclk, q high when outp > outn
              with chop low and when outn > outp with chop high
zifamp_cal    2 MHz clk, en, q, highgain, track, rate -> sh, cclk, chop, half, done, g16, t5..t0 (rtl/zifamp_cal.sv)"""


def caption(text, labels, source=CORE):
    return f"{text} Simulated on {SOURCE_WORDS[source]}, {' and '.join(sorted(set(labels)))}."


def write_doc(path, label, sims_label, specs, results, figures, notes, facts):
    generated = f"This file is generated by doc/datasheet.py from the {label}"
    if sims_label:
        generated += f", with the curves that run does not record taken from the {sims_label}"
    lines = [
        "# libzifamp datasheet",
        "",
        generated + ". Edit the script, not this file.",
        "",
        "libzifamp is a fully differential baseband gain stage with an inverting gain of 4 or 16 for the zero-IF",
        "receiver of a 2.4 GHz radio on IHP SG13G2. It uses sg13_lv devices only. A two-stage Miller OTA with a PMOS",
        "input pair is closed around rppd resistors of 1 kohm and 4 kohm (16 kohm at gain 16), and a continuous-time",
        "CMFB holds the output common mode at the vcmref input. At power-up the calibration logic (zifamp_cal) trims",
        "the OTA offset by a successive-approximation search through a 6-bit sign-magnitude current DAC in the",
        "first-stage load, with a half-LSB cell that makes the search round to the nearest code.",
        "",
        "## Block diagram",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        "## Pins",
        "",
        "The analog macro (zifamp) and the calibration logic (zifamp_cal) are connected as in the block diagram.",
        "",
        "| zifamp pin | Direction | Function |",
        "|---|---|---|",
        "| vdd, vss | supply | analog supply |",
        "| en | input | enables the bias. Low turns the bias off but is no power-down, because once the stage has run "
        "the CMFB keeps the output stage drawing current |",
        "| ibias | input | bias current into the bias network |",
        "| vcmref | input | output common-mode reference |",
        "| inp, inn | input | from the mixer |",
        "| outp, outn | output | inverting gain of 4, or 16 while g16 is high |",
        "| sh | input | shorts the OTA inputs for a decision |",
        "| cclk | input | comparator clock |",
        "| half | input | half-LSB cell on, opposite the sign |",
        "| t5 | input | trim sign, high sends the magnitude to trimn |",
        "| t4..t0 | input | trim magnitude |",
        "| q | output | comparator decision, high when outp > outn |",
        "| g16 | input | gain 16 while high, gain 4 while low |",
        "| chop | input | crosses the comparator's inputs while high, so q is high when outn > outp |",
        "",
        "| zifamp_cal pin | Direction | Function |",
        "|---|---|---|",
        "| clk | input | calibration clock |",
        "| en | input | starts calibration on its rising edge. Low resets the logic and clears every output |",
        "| q | input | comparator decision |",
        "| highgain | input | selects gain 16 once calibration is done |",
        "| track | input | offset tracking while high, after done; low holds the code |",
        "| rate[1:0] | input | pairs of decisions in each tracking window: 4, 16, 64 or 256 |",
        "| sh, cclk, chop, half, t[5:0] | output | to the pins of the same names on zifamp |",
        "| done | output | high once calibration has finished, until en falls |",
        "| g16 | output | to g16 on zifamp. Loaded with done and highgain at each rising clk edge, low while en is low |",
        "",
        "## Operating conditions",
        "",
        "| Parameter | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        "| Supply voltage vdd | 1.08 | 1.2 | 1.32 | V |",
        "| Temperature | -40 | 27 | 85 | C |",
        "| Input common mode at the mixer | 0.20 | 0.25 | 0.30 | V |",
        "| Source impedance, each side | | 100 | | ohm |",
        "| Load, each side, besides the internal comparator | | 1 | | pF |",
        "| Bias current into ibias | | 10 | | uA |",
        "| vcmref (driven through 500 ohm in the testbenches) | | 0.6 | | V |",
        "| Calibration clock clk | | 2 | | MHz |",
        "",
        "The corners used for the characteristics are tt (1.2 V, 27 C, 0.25 V input common mode), ss_cold",
        "(1.08 V, -40 C, 0.30 V), ss_hot (1.08 V, 85 C, 0.30 V) and ff_cold (1.32 V, -40 C, 0.20 V). The slow",
        "corners use the kit's worst-case passives and ff_cold its best-case passives.",
        "",
        "## Calibration",
        "",
        "Calibration runs once after en rises and needs no action from the host besides a running clock and a quiet",
        "mixer. The sequence is set by the clock (500 ns a cycle at 2 MHz):",
        "",
        "| Phase | Cycles | Time | Action |",
        "|---|---|---|---|",
        "| wait | 20 | 10 us | bias and CMFB start in closed loop at code 0 |",
        "| sign decision | 3 | 1.5 us | code 0, half low |",
        "| five magnitude decisions | 15 | 7.5 us | MSB (t4) to LSB (t0), half high |",
        "| end | | | sh and half fall, done rises and the code is held until en falls |",
        "",
        "Each decision takes 3 cycles. In the first the trial code is applied with sh low, so the loop is closed and",
        "the output settles to the residual of the trial. Then sh is high for two cycles, which shorts the OTA",
        "inputs and opens the differential loop. cclk rises 1.5 cycles after sh, at the falling clock edge of the",
        "third cycle, and q is sampled at the next rising edge, where sh falls and the next trial code is applied",
        f"(rtl/zifamp_cal.sv). done rises {facts.done_us:.2f} us after en (logic bench). The time from en",
        "until done and both outputs settled within 1 % is the row of the electrical characteristics below.",
        "",
        "The mixer must be quiet (LO off) until done is high. During a decision the input short (Ssh) rejects a",
        "differential input at the mixer port only by Ron/2(Rin + 100 ohm), which is "
        f"{facts.ron_ohm / (2 * (facts.rin_ohm + 100)):.4f} with Ron of {facts.ron_ohm:.1f} ohm",
        "and Rin of {:.0f} ohm at tt (model bench). A signal at the port is therefore taken for offset and sets a".format(
            facts.rin_ohm),
        "wrong code.",
        "",
        "Calibration always runs at gain 4. The logic passes highgain on to g16 only while done is high, so g16",
        "follows highgain within one clock cycle after done and falls with en. The code holds when the gain",
        "changes.",
        "",
        "## Offset tracking",
        "",
        "After done, while track is high, zifamp_cal follows a DC offset at the output while the stage amplifies:",
        "the mixer's own offset, which changes with the LO and the gain, and the OTA's drift after power-up. Each",
        "window of two clock cycles holds one decision, with sh low so that the loop stays closed, at an instant",
        "that an LFSR draws within the window (one of three half cycles). Decisions come in pairs. For the second",
        "of each pair chop is high, which crosses the comparator's inputs, and the logic inverts q. A pair whose",
        "two decisions agree is a vote. After M pairs the code steps by one LSB toward a zero output if at least",
        "7/8 of the pairs voted the same way, and holds otherwise. The code steps through zero as a sign-magnitude",
        "code and stops at +-31. half stays low.",
        "",
        "| rate[1:0] | Pairs a window (M) | Window at 2 MHz | 8 LSB removed in |",
        "|---|---|---|---|",
        "| 0 | 4 | 8 us | 64 us |",
        "| 1 | 16 | 32 us | 256 us |",
        "| 2 | 64 | 128 us | 1.02 ms |",
        "| 3 | 256 | 512 us | 4.1 ms |",
        "",
        "One LSB of the code moves the output by the LSB at the OTA input times the noise gain (1/beta, about 4.6",
        "at gain 4 and 15.5 at gain 16). A pair that disagrees means that the output lies within the comparator's",
        "own offset, so the comparator's offset is a dead band and not a target, and the tracked output ends",
        "within it. Rate 0 acquires fast and is meant for a quiet input, for example between packets. Under a",
        "large tone four pairs agree by chance about once in 128 windows, so at rate 0 the code can walk by an LSB",
        "or more. From rate 1 on the code holds under a 1 Vpp output tone (row track_hold).",
        "",
        "A step against the direction of the last step waits for a run of windows in a row that agree on it: one",
        "window for the first such reversal, and twice the last reversal's run for each further one, up to 64. A",
        "step in the last direction resets the run to one. This keeps a quiet input whose offset lies between two",
        "codes from toggling the code in every window. A rise of track, a change of g16 and a change of rate",
        "restart the run at one, so the host must raise track again after it retunes the LO. An offset change",
        "that comes unannounced, against the last reversal, may wait up to 64 windows (512 us at rate 0) before",
        "its first step. track low holds the code and the back-off state, and en low clears them.",
        "",
        "## Electrical characteristics",
        "",
        f"The figures are those of the {label}, over the four corners. Typ is the value at tt. Where tt has",
        "several values (input common-mode points, start-up cases or mismatch samples), it is the worst of them,",
        "with its point or sample beside it. Worst at names the corner, point or sample of the value nearest its",
        "limit. The source",
        "column says what was simulated. Extracted core means the OTA and CMFB core from its extracted layout",
        "(capacitance only) with the other blocks as schematics, which signoff reports as schematic. Schematic",
        "means a bench that holds no core. Rows marked not in this run had no bench in that run. The routed",
        "logic is timed at the kit's own slow and fast corners, not at tt, so its Typ is left empty and Worst at",
        "names the corner and check of the least slack.",
        "",
    ]
    lines += characteristics_table(specs, results, facts.flow_where)
    lines += ["", "### Gain 16", ""]
    gain16 = gain16_table(specs, results)
    if gain16:
        lines += ["The rows below are taken with g16 high, beside the typical value of the same figure at gain 4.", ""]
        lines += gain16
    else:
        lines += [f"The {label} has no gain-16 rows, so the gain-16 column is not given."]
    lines += ["", "## Typical performance curves", ""]
    for index, (name, title, text) in enumerate(figures, start=1):
        lines += [f"![{title}](datasheet/{name})", "", f"*Figure {index}. {text}*", ""]
    for note in notes:
        lines += [note, ""]
    lines += [
        "## Layout",
        "",
        f"The OTA and the CMFB are drawn as one cell, zifamp_core, of {facts.core_um[0]:.1f} x {facts.core_um[1]:.1f} um "
        "from the kit's device cells,",
        "with a common-centroid input pair and guard rings. The other blocks are not drawn yet and are simulated",
        "from their schematics with estimated wire loads.",
        "",
        "![zifamp_core layout](zifamp_core.png)",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def build(args):
    spec_dir = Path(args.build) / "signoff" / "zifamp" / "spec"
    sources = [Source(spec_dir, args.label)]
    for folder in args.sims:
        for run in sorted(Path(folder).glob("*/spec")):
            sources.append(Source(run, args.sims_label))
    specs = read_specs(args.config)
    results = summaries(specs, read_values(spec_dir / "values.csv"))

    openloop = {corner: find_curve(sources, "openloop", corner, "openloop_ac.dat",
                                   ["frequency", "adb", "phase_deg"], 20)[0] for corner in CORNERS}
    noise = {corner: find_curve(sources, "noise", corner, "noise_input.dat",
                                ["frequency", "inoise_spectrum"], 20)[0] for corner in CORNERS}
    calibration = find_curve(sources, "calibrate", "tt_sample_1", "calibrate_tran.dat",
                             ["time", "vdd", "outp", "outn", "done", "t5", "t4", "t3", "t2", "t1", "t0"], 100)[0]
    hd3 = find_curve(sources, "hd3sweep", "tt", "hd3_sweep.dat", ["vout_pp", "hd3_dbc"], 3)[0]
    tracking = find_curve(sources, "track_step", "tt_sample_1", "track_step.dat",
                          ["time", "vdd", "vout", "t5", "t4", "t3", "t2", "t1", "t0"], 100)[0]
    model_tracking = find_curve(sources, "model", "tt", "track_step.dat",
                                ["time", "code", "vout", "offset_pins"], 100)[0]
    rejection = find_curve(sources, "rejection", "tt_sample_*", "rejection_ac.dat",
                           ["frequency", "cmrr_db", "psrr_db"], 20)
    population, missing = find_population(spec_dir, args.min_draws)
    openloop16, openloop16_missing = find_optional_curves(sources, "openloop", "openloop_ac_g16.dat",
                                                          ["frequency", "adb", "phase_deg"], 20)
    noise16, noise16_missing = find_optional_curves(sources, "noise", "noise_input_g16.dat",
                                                    ["frequency", "inoise_spectrum"], 20)
    facts = run_facts(spec_dir, Path(args.build) / "gds" / "zifamp_core.gds")

    plots = Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    figures = []
    plot_openloop(openloop, plots / "openloop.png")
    figures.append(("openloop.png", "open-loop gain and phase", caption(
        "Open-loop gain and phase at the four corners, loaded by the feedback network and 1 pF a side "
        "(openloop testbench).", [curve.label for curve in openloop.values()])))
    plot_noise(noise, plots / "noise.png")
    figures.append(("noise.png", "input-referred noise", caption(
        "Input-referred differential noise in closed loop at code 0, gain resistors included, referred to "
        "the mixer's EMF with its 100 ohm noiseless (noise testbench).", [curve.label for curve in noise.values()])))
    notes = []
    for curves, missing16, name, title, text in (
            (openloop16, openloop16_missing, "openloop_g16.png", "open-loop gain and phase at gain 16",
             "Open-loop gain and phase with g16 high, loaded by the gain-16 network and 1 pF a side (openloop "
             "testbench)."),
            (noise16, noise16_missing, "noise_g16.png", "input-referred noise at gain 16",
             "Input-referred differential noise in closed loop at gain 16 and code 0, gain resistors included "
             "(noise testbench).")):
        path = plots / name
        if curves:
            (plot_openloop if "openloop" in name else plot_noise)(curves, path)
            figures.append((name, title, caption(text, [curve.label for curve in curves.values()])))
        elif path.exists():
            path.unlink()
        if missing16:
            notes.append(f"The {args.label} has no {title} at {', '.join(missing16)}"
                         + (", so that figure shows the other corners only." if curves else
                            ", so that figure is not drawn."))
    plot_calibration(calibration, plots / "calibration.png")
    figures.append(("calibration.png", "calibration transient", caption(
        "Power-up calibration at tt on fixed-seed mismatch sample 1, with en rising at 1 us and a quiet "
        "mixer: outputs, trim code (negative when t5 sends the magnitude to trimn) and done (calibrate "
        "testbench, logic in d_cosim).", [calibration.label])))
    plot_tracking(tracking, plots / "tracking.png")
    figures.append(("tracking.png", "offset tracking on transistors", caption(
        "Offset tracking at rate 0 (M = 4) at tt on fixed-seed mismatch sample 1, from the rise of track at "
        "21 us after calibration: the code holds with a quiet mixer, then removes a step of 4 mV at the pins "
        "at 45 us one LSB every 8 us (track_step testbench, logic in d_cosim).", [tracking.label])))
    plot_model_tracking(model_tracking, plots / "tracking_model.png")
    figures.append(("tracking_model.png", "offset tracking on the model", caption(
        "The code's record under a DC step on the model at tt: one draw of the population calibrates at gain 4, "
        "and an 8 LSB step at the mixer comes with the rise of track at 22 us, at rate 0 (M = 4). The offset is "
        "the differential output over the gain from the mixer (model testbench, logic in d_cosim).",
        [model_tracking.label], MODEL)))
    hd3_limit = next((spec.high for spec in specs if spec.name == "hd3"), None)
    plot_hd3(hd3, plots / "hd3.png", hd3_limit)
    figures.append(("hd3.png", "HD3 against output amplitude", caption(
        "Third harmonic of a 1 MHz tone against the differential output amplitude at tt (hd3sweep "
        "testbench).", [hd3.label])))
    plot_rejection(rejection, plots / "rejection.png")
    figures.append(("rejection.png", "PSRR and CMRR", caption(
        f"CMRR and PSRR from vdd at tt, closed loop at gain 4, on {len(rejection)} fixed-seed mismatch "
        "samples, one line each. Both are the differential gain over the gain from the mixer's common mode or "
        "from vdd to the differential output, as in the Universal OTA testbench (ASIM workshop 2014), section "
        "4.3. The nominal circuit converts either into a differential output only through the small asymmetry "
        "of the extracted core, so the curves are taken on mismatch samples (rejection testbench).",
        [curve.label for curve in rejection])))

    population_plot = plots / "population.png"
    if population:
        offset_limit = next((spec.high for spec in specs if spec.name == "model_offset"), None)
        plot_population(population, population_plot, offset_limit)
        figures.append(("population.png", "offset after calibration, model population", caption(
            "Offset after calibration over the model's population at each corner (model testbench).",
            [args.label], MODEL)))
    elif population_plot.exists():
        population_plot.unlink()
    if missing and population:
        notes.append(f"The model's population is missing at {', '.join(missing)} in the {args.label}, so the "
                     "histogram of the offset after calibration shows the other corners only.")
    elif missing:
        notes.append(f"The model's population is not in the {args.label}, so the histogram of the offset after "
                     "calibration over the population is not drawn.")

    curves = [*openloop.values(), *noise.values(), *openloop16.values(), *noise16.values(), calibration, hd3,
              tracking, model_tracking, *rejection]
    sims_label = args.sims_label if any(curve.label != args.label for curve in curves) else ""
    write_doc(args.out, args.label, sims_label, specs, results, figures, notes, facts)
    return missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a signoff run")
    parser.add_argument("build", help="build folder of the signoff run, which holds signoff/zifamp/spec")
    parser.add_argument("--label", required=True, help='the run, as the datasheet names it: "CI run of commit abc1234"')
    parser.add_argument("--sims", action="append", default=[],
                        help="folder of signoff sim runs, one a subfolder, searched for curves after the run")
    parser.add_argument("--sims-label", default="signoff sim runs of make datasheet")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "datasheet"))
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--min-draws", type=int, default=MIN_DRAWS)
    parser.add_argument("--allow-missing", action="store_true",
                        help="write the datasheet without the model population and exit 0")
    args = parser.parse_args(argv)

    try:
        missing = build(args)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out} and the plots in {args.plots}")
    if missing and not args.allow_missing:
        print(f"error: model population missing at {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
