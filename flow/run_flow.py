#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow_reports import figures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
CONFIG = HERE / "config.mk"
DESIGN = "zifamp_cal"
PLATFORM = "ihp-sg13g2"


def fail(message):
    print(f"run_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def flow_variable(flow_home, work, name):
    out = subprocess.run(["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                          f"print-{name}"], capture_output=True, text=True)
    prefix = f"{name}:"
    for line in out.stdout.splitlines():
        if line.startswith(prefix):
            files = line[len(prefix):].split()
            if files:
                return files
    fail(f"ORFS did not give {name}")


def main():
    parser = argparse.ArgumentParser(description="zifamp_cal through OpenROAD-flow-scripts, then slack and violations")
    parser.add_argument("--work", help="ORFS WORK_HOME, emptied first (default $SIGNOFF_DIR/flow or build/flow)")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            fail(f"{tool} not found")

    if args.work:
        work = Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    start = time.monotonic()

    # synthesis to 6_final.odb
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"], work / "orfs.log")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"ORFS left no {name}")

    # one corner loaded at a time
    logs = {}
    for corner in ("slow", "fast"):
        env = dict(os.environ, RESULTS=str(results), SDC=str(HERE / "zifamp_cal.sdc"),
                   LIBERTY=" ".join(flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES")))
        logs[corner] = work / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(HERE / "timing.tcl")], logs[corner], env)

    env = dict(os.environ, RESULTS=str(results))
    design_log = work / "design.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(HERE / "design.tcl")], design_log, env)

    try:
        found = figures(logs["slow"], logs["fast"], reports / "5_route_drc.rpt", design_log)
    except ValueError as error:
        fail(str(error))

    die = cells = None
    for line in design_log.read_text().splitlines():
        if line.startswith("die_um "):
            die = line.split()[1:]
        elif line.strip().startswith("Standard cell"):
            cells = line.split()[2]
    summary = [
        f"die: {die[2]} x {die[3]} um" if die else "die: not reported",
        f"standard cells: {cells}" if cells else "standard cells: not reported",
        f"slow corner: setup slack {found['slow_setup_ns']:.3f} ns, hold slack {found['slow_hold_ns']:.3f} ns",
        f"fast corner: setup slack {found['fast_setup_ns']:.3f} ns, hold slack {found['fast_hold_ns']:.3f} ns",
        f"routing violations: {found['routing']}, antenna violations: {found['antennas']}",
        f"wall time: {time.monotonic() - start:.0f} s",
    ]
    (work / "summary.txt").write_text("\n".join(summary) + "\n")
    print("\n".join(summary), file=sys.stderr)

    print(f"slack_ns = {found['slack_ns']:.4f}")
    print(f"violations = {found['violations']}")


if __name__ == "__main__":
    main()
