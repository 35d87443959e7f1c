import sys
from functools import lru_cache
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import devices, sizes  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
DERIVED = sizes.all_devices(sizes.derive(devices.read_table()))


@lru_cache(maxsize=None)
def netlist(path):
    return sizes.read_netlist(path)


def drawn(item, name):
    return sizes.instance(netlist(item.file), item.cell, name)


# spice/ against sizing/sizes.py

@pytest.mark.parametrize("item, name", [pytest.param(item, name, id=f"{item.cell}:{name}")
                                        for item in DERIVED for name in item.names])
def test_netlist_has_derived_size(item, name):
    size = drawn(item, name)
    assert size["model"] == item.kind
    assert size["w"] == pytest.approx(item.w, abs=1e-6)
    if item.kind == sizes.RPPD:
        resistance = sizes.rppd_resistance(size["w"], size["l"])
        assert resistance == pytest.approx(item.resistance, rel=sizes.RPPD_TOLERANCE)
    else:
        assert size["l"] == pytest.approx(item.l, abs=1e-6)
        assert size["ng"] == item.ng


@pytest.mark.parametrize("item", [pytest.param(item, id=f"{item.cell}:{item.names[0]}")
                                  for item in DERIVED if item.kind == sizes.RPPD and len(item.names) > 1])
def test_rppd_units_are_equal(item):
    assert len({drawn(item, name)["l"] for name in item.names}) == 1


# the reader on small files

def test_reader_known_sizes():
    sizes_by_name = sizes.read_netlist(CASES / "netlist_known.spice")
    assert sizes_by_name[("cell_a", "XM1")] == {"model": "sg13_lv_nmos", "w": 24.0, "l": 0.5, "ng": 6,
                                                 "line": 3}
    assert sizes_by_name[("cell_a", "XM2")]["w"] == 2.5
    assert sizes_by_name[("cell_a", "XM2")]["l"] == 0.13
    assert sizes_by_name[("cell_a", "XM2")]["ng"] == 1
    assert sizes_by_name[("cell_a", "XR1")] == {"model": "rppd", "w": 0.5, "l": 192.0, "ng": None,
                                                 "line": 5}
    assert sizes_by_name[("cell_a", "XC1")]["l"] == 49.0
    assert sizes_by_name[("cell_b", "XM1")]["w"] == 1.0
    assert sizes_by_name[("cell_b", "XM1")]["l"] == 8.0
    assert sizes_by_name[("cell_b", "XM1")]["ng"] == 2
    assert ("cell_a", "XSUB") not in sizes_by_name
    assert len(sizes_by_name) == 5


def test_reader_finds_instance_by_cell():
    sizes_by_name = sizes.read_netlist(CASES / "netlist_known.spice")
    assert sizes.instance(sizes_by_name, "cell_a", "xm1")["w"] == 24.0
    assert sizes.instance(sizes_by_name, "cell_b", "XM1")["w"] == 1.0


@pytest.mark.parametrize("cell, name", [("cell_a", "XM9"), ("cell_c", "XM1"), ("cell_a", "Xsub")])
def test_absent_instance_raises(cell, name):
    sizes_by_name = sizes.read_netlist(CASES / "netlist_known.spice")
    with pytest.raises(sizes.NetlistError, match="not a kit device"):
        sizes.instance(sizes_by_name, cell, name)


@pytest.mark.parametrize("name, message", [("netlist_garbled_w.spice", "garbled w"),
                                           ("netlist_missing_w.spice", "no w"),
                                           ("netlist_fractional_ng.spice", "ng=2.5"),
                                           ("netlist_duplicate.spice", "twice"),
                                           ("missing.spice", "missing")])
def test_bad_netlist_raises(name, message):
    with pytest.raises(sizes.NetlistError, match=message):
        sizes.read_netlist(CASES / name)


@pytest.mark.parametrize("text, value", [("24u", 24e-6), ("130n", 130e-9), ("2.5e-6", 2.5e-6),
                                         ("1meg", 1e6), ("0.5U", 0.5e-6), (".5u", 0.5e-6)])
def test_spice_number(text, value):
    assert sizes.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "2.u5", "2x", "1e", "abc"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(ValueError):
        sizes.spice_number(text)
