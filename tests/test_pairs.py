import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import pairs  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pairs"


def rows(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()[1:]}


def test_totals_known_answer():
    farads = pairs.totals(CASES / "balanced.spice")

    # gp: 2 fF to gn, 10 fF to vss, 0.3 fF to outp; the cap between the pair counts once on each side
    assert farads["gp"] == pytest.approx(12.3e-15)
    assert farads["gn"] == pytest.approx(12.1e-15)
    assert farads["outp"] == pytest.approx(161.3e-15)
    assert farads["outn"] == pytest.approx(156.3e-15)
    assert farads["vss"] == pytest.approx(sum([10, 9.8, 120, 116, 200, 205, 37.5, 37, 20, 19.5]) * 1e-15)


def test_core_pairs_pass(capsys):
    assert pairs.main([str(CASES / "balanced.spice")]) == 0
    table = rows(capsys.readouterr().out)
    assert table["gp/gn"] == ["12.30", "12.10", "1.65%"]
    assert table["outp/outn"] == ["161.30", "156.30", "3.20%"]
    assert set(table) == {f"{a}/{b}" for a, b in pairs.PAIRS}


@pytest.mark.parametrize("pair, fails", [("a1,b1", True), ("a2,b2", True), ("b1,a1", True), ("a3,b3", False)])
def test_limit_in_both_orders(pair, fails, capsys):
    assert pairs.main([str(CASES / "uneven.spice"), "--pair", pair]) == int(fails)
    out = capsys.readouterr().out
    assert ("over 5 %" in out) == fails
    assert ("6.00%" if fails else "4.90%") in out


def test_limit_option():
    assert pairs.main([str(CASES / "uneven.spice"), "--pair", "a1,b1", "--limit", "6.5"]) == 0


def test_missing_net_fails(capsys):
    assert pairs.main([str(CASES / "missing_net.spice"), "--pair", "a1,b1"]) == 1
    assert "missing net b1" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [("garbled.spice", "unparsed line"), ("unknown_line.spice", "unparsed line"),
                                           ("absent.spice", "No such file")])
def test_bad_input_fails(name, message, capsys):
    assert pairs.main([str(CASES / name), "--pair", "a1,b1"]) == 2
    assert message in capsys.readouterr().err
