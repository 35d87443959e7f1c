import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "flow_reports.py")
flow_reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_reports)


def figures(slow="slow_timing.log", fast="fast_timing.log", drc="route_drc.rpt", design="design.log"):
    return flow_reports.figures(CASES / slow, CASES / fast, CASES / drc, CASES / design)


def with_slack(tmp_path, name, side, value):
    text = (CASES / name).read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"worst slack {side} "))
    path = tmp_path / name
    path.write_text(text.replace(line, f"worst slack {side} {value}"))
    return path


def test_known_answer():
    found = figures()
    assert found["slack_ns"] == pytest.approx(0.1338)
    assert found["slow_setup_ns"] == pytest.approx(24.0087)
    assert found["slow_hold_ns"] == pytest.approx(0.3869)
    assert found["fast_setup_ns"] == pytest.approx(24.4757)
    assert found["routing"] == 2
    assert found["antennas"] == 1
    assert found["violations"] == 3


# fast hold is the worst; with the logs swapped it still is
def test_worst_in_both_orders():
    assert figures()["slack_ns"] == pytest.approx(0.1338)
    assert figures(slow="fast_timing.log", fast="slow_timing.log")["slack_ns"] == pytest.approx(0.1338)


def test_worst_setup_in_both_orders(tmp_path):
    setup = with_slack(tmp_path, "slow_timing.log", "max", "-0.2500")
    assert flow_reports.figures(setup, CASES / "fast_timing.log", CASES / "route_drc.rpt",
                                CASES / "design.log")["slack_ns"] == pytest.approx(-0.25)
    assert flow_reports.figures(CASES / "fast_timing.log", setup, CASES / "route_drc.rpt",
                                CASES / "design.log")["slack_ns"] == pytest.approx(-0.25)


def test_clean_route_report_counts_zero(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    assert flow_reports.route_violations("") == 0
    found = flow_reports.figures(CASES / "slow_timing.log", CASES / "fast_timing.log",
                                 tmp_path / "route_drc.rpt", CASES / "design.log")
    assert found["violations"] == 1


@pytest.mark.parametrize("missing", ["slow_timing.log", "fast_timing.log", "route_drc.rpt", "design.log"])
def test_missing_report_fails(tmp_path, missing):
    for name in ("slow_timing.log", "fast_timing.log", "route_drc.rpt", "design.log"):
        if name != missing:
            shutil.copy(CASES / name, tmp_path / name)
    with pytest.raises(ValueError, match="missing"):
        flow_reports.figures(*(tmp_path / name for name in
                               ("slow_timing.log", "fast_timing.log", "route_drc.rpt", "design.log")))


def test_garbled_slack_fails():
    with pytest.raises(ValueError, match="not a number"):
        figures(fast="garbled_fast_timing.log")


def test_garbled_route_report_fails():
    with pytest.raises(ValueError, match="bbox"):
        figures(drc="garbled_route_drc.rpt")
    with pytest.raises(ValueError, match="unexpected line"):
        flow_reports.route_violations("[ERROR DRT-0001] route aborted\n")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan"])
def test_unconstrained_slack_fails(tmp_path, value):
    path = with_slack(tmp_path, "fast_timing.log", "min", value)
    with pytest.raises(ValueError):
        flow_reports.corner_slacks(path.read_text())


def test_missing_hold_line_fails():
    text = (CASES / "slow_timing.log").read_text()
    with pytest.raises(ValueError, match="no worst slack min"):
        flow_reports.corner_slacks(text.replace("worst slack min", "worst slack"))


def test_antenna_count_must_be_read():
    with pytest.raises(ValueError, match="antenna"):
        flow_reports.antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")
    assert flow_reports.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n") == 0
