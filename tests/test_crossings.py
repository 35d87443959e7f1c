import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"


def test_table_rows_known_table():
    rows = crossings.table_rows((CASES / "table.md").read_text())
    assert [row["worst"] for row in rows] == [54.2, 57.412, 123.4]
    assert rows[0]["limit"] == "at least 55"
    assert rows[0]["where"] == "ff_hot_low vicm=0.2"
    assert rows[2]["about"].startswith("OTA input offset after calibration, \\|Vos\\|")
    assert [crossings.met(row["status"]) for row in rows] == [False, True, True]


def test_table_rows_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        crossings.table_rows((CASES / "table_bad.md").read_text())
    with pytest.raises(ValueError):
        crossings.table_rows("")
    head = (CASES / "table.md").read_text().splitlines()[:2]
    with pytest.raises(ValueError):
        crossings.table_rows("\n".join(head))
    with pytest.raises(ValueError):
        crossings.table_rows("\n".join(head + ["| a | b | 1 | c |"]))


def test_every_crossing_corner_and_row_name_is_found():
    assert [corner["name"] for corner in crossings.corners(crossings.CONFIG)] == list(crossings.CORNER_NAMES)
    names, pinned = crossings.row_names(["signoff/zifamp.limits.toml", "signoff/zifamp.toml"])
    assert pinned == {"dc_gain_ff_hot"}
    assert names["Open-loop unity-gain frequency (extracted core)"] == "ugf"
    assert names["Half-LSB cell against half the average LSB, mismatch samples"] == "dac_half"
