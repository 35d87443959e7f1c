import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUN_DIR = ROOT / "build" / "sizing"

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 1.5, 2.0, 4.0, 8.0)
WIDTH_UM = 1.0
TEMPERATURE_C = 27.0
SUPPLY_V = 1.2
STEP_V = 0.005

# |Vds| of the transfer sweeps, mid supply so that every length stays in saturation near threshold
TRANSFER_VDS_V = 0.6


class SimulationError(RuntimeError):
    pass


class DataError(ValueError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under PDK_ROOT={root}")
    return kit


def diffusion(width_um):
    # ng=1 unit device, 0.34 um source and drain extension
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def instance(name, drain, gate, kind, length_um):
    return (f"X{name} {drain} {gate} 0 0 {DEVICES[kind]} w={WIDTH_UM:g}u l={length_um:g}u ng=1 "
            + diffusion(WIDTH_UM))


def header(title):
    model = kit_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [f"* {title}", f".lib {model} mos_tt", f".temp {TEMPERATURE_C:g}"]


def control(sweep, data_file, vectors):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            sweep, f"wrdata {data_file} " + " ".join(vectors), ".endc", ".end"]


def transfer_deck(kind, lengths=LENGTHS_UM):
    # pmos runs with source and bulk at ground and negative gate and drain, so the
    # swept source value is |Vgs| for both types
    lines = header(f"{DEVICES[kind]} transfer sweep at |Vds| = {TRANSFER_VDS_V:g} V")
    if kind == "nmos":
        lines.append("vgs g 0 0")
    else:
        lines.append("vgs 0 g 0")
    vectors = []
    for index, length in enumerate(lengths):
        drain = f"d{index}"
        if kind == "nmos":
            lines.append(f"vds{index} {drain} 0 {TRANSFER_VDS_V:g}")
        else:
            lines.append(f"vds{index} 0 {drain} {TRANSFER_VDS_V:g}")
        lines.append(instance(f"M{index}", drain, "g", kind, length))
        vectors.append(f"i(vds{index})")
    sweep = f"dc vgs 0 {SUPPLY_V:g} {STEP_V:g}"
    return "\n".join(lines + control(sweep, f"transfer_{kind}.dat", vectors)) + "\n"


def output_deck(kind, gate_voltages, lengths=LENGTHS_UM):
    lines = header(f"{DEVICES[kind]} output sweep")
    if kind == "nmos":
        lines.append("vds d 0 0")
    else:
        lines.append("vds 0 d 0")
    vectors = []
    for index, (length, gate) in enumerate(zip(lengths, gate_voltages)):
        node = f"g{index}"
        if kind == "nmos":
            lines.append(f"vgs{index} {node} 0 {gate:.4f}")
        else:
            lines.append(f"vgs{index} 0 {node} {gate:.4f}")
        drain = f"d{index}"
        if kind == "nmos":
            lines.append(f"vm{index} {drain} d 0")
        else:
            lines.append(f"vm{index} d {drain} 0")
        lines.append(instance(f"M{index}", drain, node, kind, length))
        vectors.append(f"i(vm{index})")
    # starts one step up, because Id is zero at Vds = 0
    sweep = f"dc vds {STEP_V:g} {SUPPLY_V:g} {STEP_V:g}"
    return "\n".join(lines + control(sweep, f"output_{kind}.dat", vectors)) + "\n"


def write_spiceinit(run_dir):
    kit_init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    kept = [line for line in kit_init.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]
    if not any(line.lstrip().startswith("osdi") for line in kept):
        raise SimulationError(f"no osdi lines in {kit_init}")
    (run_dir / ".spiceinit").write_text("\n".join(kept + ["set num_threads=1"]) + "\n")


def run_deck(name, text, run_dir=RUN_DIR):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    write_spiceinit(run_dir)
    deck = run_dir / f"{name}.cir"
    deck.write_text(text)
    data = run_dir / f"{name}.dat"
    if data.exists():
        data.unlink()

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)

    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors) or log[-2000:]
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}):\n{detail}")
    if not data.exists() or data.stat().st_size == 0:
        raise SimulationError(f"ngspice wrote no data for {deck}, see {run_dir / (name + '.log')}")
    return read_wrdata(data)


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    names = lines[0].split()
    if len(names) < 2:
        raise DataError(f"{path}: header names fewer than two columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
    if not rows:
        raise DataError(f"{path}: header but no data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: NaN or infinite values")
    return {name: table[:, column] for column, name in enumerate(names)}


def transfer_curves(kind, lengths=LENGTHS_UM, run_dir=RUN_DIR):
    columns = run_deck(f"transfer_{kind}", transfer_deck(kind, lengths), run_dir)
    return {length: sweep_current(columns, f"i(vds{index})")
            for index, length in enumerate(lengths)}, columns["v-sweep"]


def output_curves(kind, gate_voltages, lengths=LENGTHS_UM, run_dir=RUN_DIR):
    columns = run_deck(f"output_{kind}", output_deck(kind, gate_voltages, lengths), run_dir)
    return {length: sweep_current(columns, f"i(vm{index})")
            for index, length in enumerate(lengths)}, columns["v-sweep"]


def sweep_current(columns, name):
    # both deck types are drawn so that the device current leaves the source's
    # positive terminal, which ngspice reports as a negative branch current
    if name not in columns:
        raise DataError(f"column {name} missing from sweep data")
    return -columns[name]
