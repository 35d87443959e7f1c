import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
DRAW = ROOT / "tests" / "cases" / "rules" / "draw.py"

spec = importlib.util.spec_from_file_location("rules_cases", DRAW)
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

VIOLATION = re.compile(r"^(\S+)  (?:space|N\+)", re.M)


def run(path, *extra):
    return subprocess.run([sys.executable, str(RULES), str(path), *extra],
                          capture_output=True, text=True, timeout=120)


def draw(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    cases.write(name, path)
    return path


@pytest.mark.parametrize("name", sorted(cases.CASES))
def test_case(tmp_path, name):
    expected = cases.CASES[name][1]
    result = run(draw(tmp_path, name))
    fired = set(VIOLATION.findall(result.stdout))
    if expected is None:
        assert result.returncode == 0, result.stdout + result.stderr
        assert fired == set()
        assert "PASS: 0 violations" in result.stdout
    else:
        assert result.returncode == 1, result.stdout + result.stderr
        assert fired == {expected}


def test_latchup_place(tmp_path):
    # tie edge at x = 1 um, so 20 um reach ends at x = 21 and the N+ runs on to 21.1
    result = run(draw(tmp_path, "lub_fail"))
    assert "at (21.000, 0.000)-(21.100, 1.000) um" in result.stdout
    assert "LU.b  1 violation, 1 N+ area outside n-well, 1 contacted substrate tie" in result.stdout


@pytest.mark.parametrize("name, place, space", [
    ("m2e_space_fail", 0.515, 0.230),
    ("m2e_space_fail_left", -0.115, 0.230),
    ("m1f_space_fail", 10.395, 0.590),
    ("tm2_space_fail", 7.550, 4.900),
])
def test_spacing_place(tmp_path, name, place, space):
    result = run(draw(tmp_path, name))
    line = [text for text in result.stdout.splitlines() if " space " in text]
    assert len(line) == 1, result.stdout
    assert f"space {space:.3f} um" in line[0]
    x = float(re.search(r"at \((-?[\d.]+),", line[0]).group(1))
    assert x == pytest.approx(place, abs=0.002)


def test_top_cell_option(tmp_path):
    path = draw(tmp_path, "lub_fail")
    assert run(path, "--top", "case").returncode == 1
    missing = run(path, "--top", "zifamp_core")
    assert missing.returncode == 2
    assert "no cell named zifamp_core" in missing.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a GDS stream\n")
    result = run(path)
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_empty_layout(tmp_path):
    layout = db.Layout()
    layout.create_cell("case")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "is empty" in result.stderr


def test_two_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 2
    assert "2 top cells" in result.stderr
