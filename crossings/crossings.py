"""Each block's shortest bench at the crossing corners, written to doc/crossings.md."""
import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from provenance import DirtyTree, clean_commit  # noqa: E402
CONFIG = "crossings/zifamp_crossings.toml"
CORNER_NAMES = ("ss_cold_lowcm", "ff_hot_low", "ss_hot_bcs", "ff_cold_wcs")
BENCHES = (("core", "openloop"), ("core", "stability"), ("bias and core", "startup"),
           ("trim", "dacsteps"), ("comparator", "comparator"))
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_ROW = re.compile(r"^\| (.+) \| ([^|]+) \| ([^|]+) \| ([^|]*) \| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$")


def table_rows(text):
    """The rows of a signoff spec/table.md. A missing head, an unparsed line or an empty table fails."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or lines[0] != TABLE_HEAD:
        raise ValueError("not a signoff row table")
    rows = []
    for line in lines[2:]:
        match = TABLE_ROW.match(line)
        if not match:
            raise ValueError(f"unparsed table line: {line!r}")
        about, limit, worst, unit, where, _, _, status = (part.strip() for part in match.groups())
        rows.append({"about": about, "limit": limit, "worst": float(worst), "unit": unit, "where": where,
                     "status": status})
    if not rows:
        raise ValueError("the table has no rows")
    return rows


def met(status):
    return status.startswith("met ")


def row_names(paths):
    """Row names by their 'about' text, and the rows that set their own temperature or supply, which a crossing
    would only override."""
    names, pinned = {}, set()
    for path in paths:
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            names[spec["about"]] = spec["name"]
            if {"temp", "vdd"} & set(spec.get("at", {})):
                pinned.add(spec["name"])
    return names, pinned


def corners(path):
    found = {corner["name"]: corner for corner in tomllib.loads((ROOT / path).read_text())["corner"]}
    missing = [name for name in CORNER_NAMES if name not in found]
    if missing:
        raise KeyError(f"{path} has no corner {', '.join(missing)}")
    return [found[name] for name in CORNER_NAMES]


def simulate(bench, corner, jobs):
    out = f"build/crossings/{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", str(jobs), "--out", out]
    # clear it here too, so a run that stops before signoff empties it can't leave an old table behind
    shutil.rmtree(ROOT / out, ignore_errors=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    table = ROOT / out / "spec" / "table.md"
    if not table.is_file():
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise RuntimeError(f"exit {done.returncode}, no row table: {last[0]}")
    return out, table_rows(table.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    try:
        commit = clean_commit(ROOT)
    except DirtyTree as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    names, pinned = row_names(["signoff/zifamp.limits.toml", "signoff/zifamp.toml"])
    corner_table, result_table, misses = [], [], []
    for corner in corners(CONFIG):
        corner_table.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} | {corner['temp']} "
                            f"| {corner['params']['vicm']:.2f} | {corner['res']} |")
    for block, bench in BENCHES:
        for corner in CORNER_NAMES:
            try:
                out, rows = simulate(bench, corner, arguments.jobs)
            except (RuntimeError, ValueError) as error:
                result_table.append(f"| {block} | {bench} | {corner} | | | | | did not run | |")
                misses.append(f"- {bench} at {corner} did not run: {error}")
                continue
            for row in rows:
                name = names.get(row["about"].replace("\\|", "|"), row["about"])
                if name in pinned:
                    continue
                result_table.append(f"| {block} | {bench} | {corner} | {name} | {row['limit']} {row['unit']} "
                                    f"| {row['worst']:.4g} | {row['where']} | {row['status']} | {out} |")
                if not met(row["status"]):
                    misses.append(f"- {name} at {corner}: {row['worst']:.4g} {row['unit']} "
                                  f"({row['limit']}, {row['where']}), {row['status']}, run {out}")

    Path(arguments.out).write_text("\n".join([
        "# Crossing corners",
        "",
        "The sign-off corners pair slow transistors with a low supply and worst-case passives, and fast",
        "transistors with a high supply and best-case passives. The crossings below are other combinations that",
        "the specification's ranges allow. Each block's shortest bench runs once at each of them, outside CI.",
        f"The runs below were made on commit {commit}.",
        "",
        "The corners are defined in crossings/zifamp_crossings.toml, which includes signoff/zifamp.toml and adds",
        "corners only, so every row and limit is the one that CI holds the design to (the specification's limits",
        "in signoff/zifamp.limits.toml and the project's own rows). Rows with mismatch samples run their own",
        "fixed-seed samples. Rows that set their own temperature or supply are left out. As in CI,",
        "the core is simulated from its extracted layout (capacitance only) and the other blocks from their",
        "schematics, which is why signoff's result column reads 'on the schematic'. This page is written by",
        "`make crossings` (crossings/crossings.py), and the run column names each run's folder under build/.",
        "",
        "## Corners",
        "",
        "| corner | process | supply (V) | temperature (C) | vicm (V) | resistors and capacitors |",
        "|---|---|---|---|---|---|",
        *corner_table,
        "",
        "## Results",
        "",
        "| block | bench | corner | row | limit | worst | where | result | run |",
        "|---|---|---|---|---|---|---|---|---|",
        *result_table,
        "",
        "## Misses",
        "",
        *(misses or ["No row was missed and every run finished."]),
        "",
    ]))
    print(Path(arguments.out).read_text())
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
