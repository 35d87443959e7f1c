"""Every deck must define or include each subcircuit that it instantiates.

A configuration supplies only the cells that it lists, so a deck that leans on another configuration's cell list
stops with "unknown subckt" there.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "tests" / "cases").glob("*.sp"))
CASES = ROOT / "tests" / "cases" / "decks"

INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)", re.M | re.I)
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.M | re.I)
INSTANCE = re.compile(r"^[ \t]*X\S*[ \t]+([^\n]*)$", re.M | re.I)

# kit cells that signoff supplies from the kit's own library
KIT_CELLS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
KIT_FILES = {"sg13g2_stdcell.spice"}


def joined(text):
    # continuation lines belong to the line above
    return re.sub(r"\n[ \t]*\+", " ", text)


def instantiated(text):
    names = set()
    for body in INSTANCE.findall(joined(text)):
        words = [word for word in body.split() if "=" not in word]
        if words:
            names.add(words[-1].lower())
    return names


def defined(path, seen=None):
    """Subcircuits defined in path and in every file that it includes, followed to the end."""
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    text = path.read_text()
    names = {name.lower() for name in SUBCKT.findall(text)}
    for target in INCLUDE.findall(text):
        if Path(target).name in KIT_FILES:
            names.add("kit:" + Path(target).name)
            continue
        included = (path.parent / target).resolve()
        if not included.is_file():
            raise FileNotFoundError(f"{path.name} includes {target}, which is missing")
        names |= defined(included, seen)
    return names


def missing(path):
    names = defined(path)
    wanted = instantiated(path.read_text()) - names - KIT_CELLS
    if "kit:sg13g2_stdcell.spice" in names:
        wanted = {name for name in wanted if not name.startswith("sg13g2_")}
    return sorted(wanted)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_deck_includes_what_it_instantiates(deck):
    assert missing(deck) == []


def test_a_missing_include_is_found():
    assert missing(CASES / "missing_comp.sp") == ["zifamp_comp"]


def test_an_include_that_is_not_there_fails():
    with pytest.raises(FileNotFoundError):
        missing(CASES / "broken_include.sp")
