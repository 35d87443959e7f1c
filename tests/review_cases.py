"""Design review cases that need more than one simulation: the planted offsets and the comparator alone."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/zifamp.toml"
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
from provenance import DirtyTree, clean_commit  # noqa: E402
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PLANTED = [
    ("tt", 7.98), ("ss_cold", 7.98), ("tt", 8.02), ("ss_cold", 8.02),
    ("ss_hot", -7.98), ("ss_hot", -8.02), ("ff_cold", -7.98), ("ff_cold", -8.02),
    ("ss_hot", 30.98), ("ss_hot", -30.98), ("ff_cold", 30.98), ("ff_cold", -30.98),
]
TOLERANCE_UV = 70.0
PAIR_ROOM_V = 0.15
TAIL_ROOM_V = 0.12
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def figures(text):
    """Every 'name = number' line of an ngspice log, as {name: [values]}. Unparsable values fail."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} has no number: {line.strip()!r}") from None
        if math.isnan(value):
            raise ValueError(f"{match[1]} is not a number: {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(value)
    return found


def one(table, name):
    values = table.get(name)
    if not values:
        raise KeyError(f"the run printed no {name}")
    return values[-1]


def planted_source(lsb_uv, own_uv, target_lsb):
    """The series source that brings the total pre-trim offset to target_lsb LSB.

    own_uv is V(gp) - V(gn) in closed loop, the negative of the ota's own input offset.
    """
    if lsb_uv <= 0:
        raise ValueError(f"the LSB must be positive, not {lsb_uv}")
    return (target_lsb * lsb_uv + own_uv) * 1e-6


def expected_code(target_lsb):
    """The code that the search must keep: the target rounded to the nearest step, with its sign."""
    code = int(math.floor(abs(target_lsb) + 0.5))
    if code > 31:
        raise ValueError(f"{target_lsb} LSB lies beyond the trim reach of 31")
    return code if target_lsb >= 0 else -code


def verdict(code, vos_total_uv, lsb_uv, expected):
    return code == expected and vos_total_uv <= lsb_uv / 2 + TOLERANCE_UV


def simulate(bench, corner, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff empties the folder first, so the run's own log is the only one there
    logs = list((ROOT / f"build/signoff/zifamp.sim.{bench}/spec/{bench}").glob(f"{corner}*/run.log"))
    if done.returncode != 0 or len(logs) != 1:
        raise RuntimeError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    return figures(logs[0].read_text(errors="replace"))


def headroom_verdict(vsd_pair_v, vsd_tail_v, gain_db):
    return vsd_pair_v >= PAIR_ROOM_V and vsd_tail_v >= TAIL_ROOM_V and gain_db >= 55


def openloop(corner):
    """The openloop bench at one corner, as {vicm: figures} for the ends of the input common-mode range."""
    command = ["signoff", "sim", CONFIG, "openloop", "--corner", corner, "--samples", "0", "-j", "2"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / "build/signoff/zifamp.sim.openloop/spec/openloop"
    found = {}
    for vicm in ("0.2", "0.3"):
        log = folder / f"{corner}_vicm_{vicm}" / "run.log"
        if done.returncode != 0 or not log.is_file():
            raise RuntimeError(f"{' '.join(command)} failed:\n{done.stdout}{done.stderr}")
        found[vicm] = figures(log.read_text(errors="replace"))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    out = Path(parser.parse_args().out)
    try:
        commit = clean_commit(ROOT)
    except DirtyTree as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows, failures, trims = [], 0, {}
    for corner, target in PLANTED:
        if corner not in trims:
            trims[corner] = simulate("trim", corner)
        lsb_uv, own_uv = one(trims[corner], "lsb_uv"), one(trims[corner], "vos_signed_uv")
        source = planted_source(lsb_uv, own_uv, target)
        run = simulate("planted", corner, ["--at", f"vplant={source:.9g}"])
        code, vos_uv = int(round(one(run, "trim_code"))), one(run, "vos_total_uv")
        expected = expected_code(target)
        passed = verdict(code, vos_uv, lsb_uv, expected)
        failures += not passed
        rows.append(f"| {corner} | {target:.2f} | {lsb_uv:.1f} | {one(run, 'vos_pre_uv'):.1f} | {expected} | {code} "
                     f"| {vos_uv:.1f} | {lsb_uv / 2 + TOLERANCE_UV:.1f} | {'met' if passed else 'missed'} |")

    comparator = []
    for corner in ("ss_cold",):
        run = simulate("comparator", corner)
        passed = one(run, "dec_ok") == 1 and max(one(run, "t_dec_pos_ns"), one(run, "t_dec_neg_ns")) <= 150
        failures += not passed
        comparator.append(f"| {corner} | {one(run, 't_dec_pos_ns'):.1f} | {one(run, 't_dec_neg_ns'):.1f} "
                          f"| {int(one(run, 'dec_ok'))} | {'met' if passed else 'missed'} |")

    headroom = []
    for corner in CORNERS:
        for vicm, run in openloop(corner).items():
            pair, tail, gain = one(run, "vsd_pair_min_v"), one(run, "vsd_tail_v"), one(run, "a0_db")
            passed = headroom_verdict(pair, tail, gain)
            failures += not passed
            headroom.append(f"| {corner} | {vicm} | {pair:.3f} | {tail:.3f} | {gain:.1f} | {'met' if passed else 'missed'} |")

    out.write_text("\n".join([
        "# Design review cases",
        "",
        f"Written by `make review-cases` (tests/review_cases.py) from runs on commit {commit} with no mismatch, with",
        "the core from its extracted layout (capacitance only) and the other blocks as schematics.",
        "",
        "## Planted offset",
        "",
        "A DC source in series with the OTA's gp input brings the total pre-trim offset to the target, counted in",
        "the average LSB of the trim bench at the same corner. The search must end on the target rounded to the",
        f"nearest code, with the target's sign, and leave |Vos| at most LSB/2 + {TOLERANCE_UV:.0f} uV. Targets of",
        "7.98 and 8.02 lie either side of code 8, where the search must settle the carry from 7, and targets of",
        "30.98 lie just inside the end of the range. A positive target is an OTA input offset that the magnitude",
        "into trimp removes.",
        "",
        "| corner | target (LSB) | LSB (uV) | pre-trim (uV) | expected code | code | \\|Vos\\| after (uV) "
        "| limit (uV) | result |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "## Comparator alone",
        "",
        "The comparator bench at 1.08 V deciding +1 mV and then -1 mV at 0.6 V common mode, within 150 ns.",
        "",
        "| corner | +1 mV (ns) | -1 mV (ns) | both right | result |",
        "|---|---|---|---|---|",
        *comparator,
        "",
        "## Input pair headroom",
        "",
        f"The openloop bench at both ends of the mixer's common-mode range. The pair must keep {PAIR_ROOM_V} V from",
        f"source to drain and the tail {TAIL_ROOM_V} V, with the open-loop gain at least 55 dB.",
        "",
        "| corner | vicm (V) | pair vsd (V) | tail vsd (V) | A0 (dB) | result |",
        "|---|---|---|---|---|---|",
        *headroom,
        "",
    ]))
    print(out.read_text())
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
