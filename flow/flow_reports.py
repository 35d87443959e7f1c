import math
import re
from pathlib import Path

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
PIN_ANTENNAS = re.compile(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$", re.M)
MARKER_BOX = re.compile(r"^bbox = \(.*\) - \(.*\) on Layer \S+$")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: report missing")
    return path.read_text()


def corner_slacks(text):
    """Worst setup and hold slack, in ns, from one corner's report_worst_slack lines."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ValueError(f"worst slack {side} printed twice")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"worst slack {side} is not a number: {value!r}") from None
        # OpenSTA prints INF when no path of that kind is constrained
        if not math.isfinite(slack):
            raise ValueError(f"worst slack {side} is {value}")
        found[side] = slack
    for side in ("max", "min"):
        if side not in found:
            raise ValueError(f"no worst slack {side}")
    return found["max"], found["min"]


def route_violations(text):
    """Markers in the detailed router's DRC report, which is empty when routing is clean."""
    count = 0
    boxed = True
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            if not boxed:
                raise ValueError("DRC marker without a bbox")
            count += 1
            boxed = False
        elif count and (line.startswith("srcs:") or line.startswith("comment:")):
            continue
        elif count and MARKER_BOX.match(line):
            boxed = True
        else:
            raise ValueError(f"unexpected line in the DRC report: {line!r}")
    if not boxed:
        raise ValueError("DRC marker without a bbox")
    return count


def antenna_violations(text):
    """Pins that break the antenna rule, from check_antennas."""
    counts = PIN_ANTENNAS.findall(text)
    if len(counts) != 1:
        raise ValueError(f"expected one antenna pin count, found {len(counts)}")
    if not counts[0].isdigit():
        raise ValueError(f"antenna pin count is not a number: {counts[0]!r}")
    return int(counts[0])


def figures(slow_log, fast_log, drc_report, design_log):
    slow_setup, slow_hold = corner_slacks(read(slow_log))
    fast_setup, fast_hold = corner_slacks(read(fast_log))
    routing = route_violations(read(drc_report))
    antennas = antenna_violations(read(design_log))
    return {
        "slack_ns": min(slow_setup, slow_hold, fast_setup, fast_hold),
        "violations": routing + antennas,
        "slow_setup_ns": slow_setup,
        "slow_hold_ns": slow_hold,
        "fast_setup_ns": fast_setup,
        "fast_hold_ns": fast_hold,
        "routing": routing,
        "antennas": antennas,
    }
