#!/usr/bin/env python3
# Layer numbers and the derivations of N+ active, p-well and substrate tie follow the kit's KLayout DRC deck
# (layer definitions and common derivations), except that a tie must also be contacted here and DigiSub is not
# read. Values are those of the SG13G2 layout rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f),
# 5.25 (TM2.bR) and 7.2 (LU.b).

import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METALS = {
    "M1": (8, 0),
    "M2": (10, 0),
    "M3": (30, 0),
    "M4": (50, 0),
    "M5": (67, 0),
    "TM2": (134, 0),
}

TIE_REACH_UM = 20.0

# (rule, metal, space, line wider than, parallel run above), in um
WIDE_SPACING = [
    ("M1.e", "M1", 0.22, 0.3, 1.0),
    ("M1.f", "M1", 0.6, 10.0, 10.0),
] + [
    (f"{metal}.{suffix}", metal, space, width, run)
    for metal in ("M2", "M3", "M4", "M5")
    for suffix, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
] + [
    ("TM2.bR", "TM2", 5.0, 5.0, 50.0),
]

# a 128-gon inscribed in the circle keeps the reach within 6 nm of 20 um and never above it
CIRCLE_POINTS = 128


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}), pick one with --top")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def circle(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def um_box(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"
            f"-({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def check_latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    pwell = db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - nwell

    n_active = (activ - (region(layout, top, PSD) + region(layout, top, NSD_BLOCK))) & pwell
    p_active = activ & region(layout, top, PSD)
    ties = (p_active & pwell).interacting(region(layout, top, CONT))

    reach = ties.minkowski_sum(circle(TIE_REACH_UM / dbu)) if not ties.is_empty() else db.Region()
    far = (n_active - reach).merged()

    violations = [
        f"LU.b  N+ active farther than {TIE_REACH_UM:g} um from a substrate tie at {um_box(polygon.bbox(), dbu)}"
        for polygon in far.each()
    ]
    summary = (f"LU.b  {count(len(violations), 'violation')}, "
               f"{count(n_active.merged().count(), 'N+ area')} outside n-well, "
               f"{count(ties.merged().count(), 'contacted substrate tie')}")
    return violations, summary


def check_wide_spacing(layout, top, rule, metal, space, width, run):
    dbu = layout.dbu
    lines = region(layout, top, METALS[metal])
    if metal == "TM2":
        lines -= region(layout, top, INDUCTOR)
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)

    # a run of exactly the limit passes, so the projection must exceed it by one grid step
    pairs = lines.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1)

    violations = []
    for pair in pairs.each():
        box = pair.bbox()
        violations.append(
            f"{rule}  space {pair.distance() * dbu:.3f} um < {space:g} um beside {metal} wider than "
            f"{width:g} um over a run above {run:g} um, at ({box.center().x * dbu:.3f}, "
            f"{box.center().y * dbu:.3f}) um")
    summary = f"{rule}  {count(len(violations), 'violation')}, {count(wide.merged().count(), 'wide line')}"
    return violations, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on an SG13G2 layout")
    parser.add_argument("layout")
    parser.add_argument("--top")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.layout, args.top)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    results = [check_latchup(layout, top)]
    results += [check_wide_spacing(layout, top, *rule) for rule in WIDE_SPACING]

    total = 0
    for violations, _ in results:
        for line in violations:
            print(line)
        total += len(violations)

    print(f"summary for {top.name} in {args.layout}")
    for _, summary in results:
        print(summary)
    print(f"{'FAIL' if total else 'PASS'}: {count(total, 'violation')}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
