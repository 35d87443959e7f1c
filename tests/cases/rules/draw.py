#!/usr/bin/env python3
# each case passes or breaks one rule of layout/rules.py by a little, and names the rule that must fire

import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}


def box(cell, layout, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, layout, x, y, contacted=True):
    box(cell, layout, ACTIV, x, y, x + 1, y + 1)
    box(cell, layout, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contacted:
        box(cell, layout, CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)


def latchup(reach, contacted=True, diagonal=False, in_nwell=False):
    def draw(cell, layout):
        tie(cell, layout, 0, 0, contacted)
        if diagonal:
            # the far corner of a 1 um square sits reach um from the tie's corner at 45 degrees
            offset = reach / 2 ** 0.5
            x = y = 1 + offset
            box(cell, layout, ACTIV, x - 1, y - 1, x, y)
        else:
            box(cell, layout, ACTIV, 10, 0, 1 + reach, 1)
        if in_nwell:
            box(cell, layout, NWELL, 8, -2, 4 + reach, 3)

    return draw


def ring(inner):
    # contacted tie ring with a hole of inner um and a 1 um N+ square at its centre, whose centre is inner/2 um
    # from the ring
    def draw(cell, layout):
        half = inner / 2
        polygon = db.DPolygon(db.DBox(-half - 1, -half - 1, half + 1, half + 1))
        polygon.insert_hole(db.DBox(-half, -half, half, half))
        cell.shapes(layout.layer(*ACTIV)).insert(polygon)
        for x1, y1, x2, y2 in ((-half - 1.2, -half - 1.2, half + 1.2, -half + 0.2),
                               (-half - 1.2, half - 0.2, half + 1.2, half + 1.2),
                               (-half - 1.2, -half, -half + 0.2, half),
                               (half - 0.2, -half, half + 1.2, half)):
            box(cell, layout, PSD, x1, y1, x2, y2)
        box(cell, layout, CONT, -half - 0.58, -0.08, -half - 0.42, 0.08)
        box(cell, layout, ACTIV, -0.5, -0.5, 0.5, 0.5)

    return draw


def beside(metal, width, run, gap, narrow=None, length=None, side=1):
    narrow = narrow or {"M1": 0.16, "TM2": 2.0}.get(metal, 0.2)
    length = length or run + 2

    def draw(cell, layout):
        layer = METALS[metal]
        box(cell, layout, layer, 0, 0, width, length)
        if side > 0:
            x = width + gap
            box(cell, layout, layer, x, 1, x + narrow, 1 + run)
        else:
            x = -gap
            box(cell, layout, layer, x - narrow, 1, x, 1 + run)

    return draw


CASES = {
    "lub_pass": (latchup(19.9), None),
    "lub_fail": (latchup(20.1), "LU.b"),
    "lub_diagonal_pass": (latchup(19.9, diagonal=True), None),
    "lub_diagonal_fail": (latchup(20.1, diagonal=True), "LU.b"),
    "lub_uncontacted_tie": (latchup(5.0, contacted=False), "LU.b"),
    "lub_ring_pass": (ring(39.8), None),
    "lub_ring_fail": (ring(40.2), "LU.b"),
    "lub_in_nwell": (latchup(30.0, in_nwell=True), None),

    "m1e_space_pass": (beside("M1", 0.31, 1.5, 0.23), None),
    "m1e_space_fail": (beside("M1", 0.31, 1.5, 0.21), "M1.e"),
    "m1e_space_fail_left": (beside("M1", 0.31, 1.5, 0.21, side=-1), "M1.e"),
    "m1e_width_pass": (beside("M1", 0.30, 1.5, 0.21), None),
    "m1e_run_pass": (beside("M1", 0.31, 0.99, 0.21), None),
    "m1e_run_fail": (beside("M1", 0.31, 1.01, 0.21), "M1.e"),
    "m1f_space_pass": (beside("M1", 10.1, 10.5, 0.61), None),
    "m1f_space_fail": (beside("M1", 10.1, 10.5, 0.59), "M1.f"),

    "m2e_space_pass": (beside("M2", 0.40, 1.5, 0.25), None),
    "m2e_space_fail": (beside("M2", 0.40, 1.5, 0.23), "M2.e"),
    "m2e_space_fail_left": (beside("M2", 0.40, 1.5, 0.23, side=-1), "M2.e"),
    "m2e_width_pass": (beside("M2", 0.39, 1.5, 0.23), None),
    "m2e_run_pass": (beside("M2", 0.40, 0.99, 0.23), None),
    "m2e_run_fail": (beside("M2", 0.40, 1.01, 0.23), "M2.e"),
    "m3e_space_fail": (beside("M3", 0.40, 1.5, 0.23), "M3.e"),
    "m4e_space_fail": (beside("M4", 0.40, 1.5, 0.23), "M4.e"),
    "m5e_space_fail": (beside("M5", 0.40, 1.5, 0.23), "M5.e"),

    "m2f_space_pass": (beside("M2", 10.1, 10.5, 0.61), None),
    "m2f_space_fail": (beside("M2", 10.1, 10.5, 0.59), "M2.f"),
    "m2f_space_fail_left": (beside("M2", 10.1, 10.5, 0.59, side=-1), "M2.f"),
    "m2f_width_pass": (beside("M2", 10.0, 10.5, 0.59), None),
    "m2f_run_pass": (beside("M2", 10.1, 9.9, 0.59), None),
    "m2f_run_fail": (beside("M2", 10.1, 10.1, 0.59), "M2.f"),
    "m5f_space_fail": (beside("M5", 10.1, 10.5, 0.59), "M5.f"),

    "tm2_space_pass": (beside("TM2", 5.1, 55, 5.1), None),
    "tm2_space_fail": (beside("TM2", 5.1, 55, 4.9), "TM2.bR"),
    "tm2_width_pass": (beside("TM2", 5.0, 55, 4.9), None),
    "tm2_run_pass": (beside("TM2", 5.1, 49.9, 4.9), None),
    "tm2_run_fail": (beside("TM2", 5.1, 50.1, 4.9), "TM2.bR"),
}


def write(name, path, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    CASES[name][0](cell, layout)
    layout.write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: draw.py CASE OUT.gds, CASE one of {', '.join(CASES)}")
    write(sys.argv[1], sys.argv[2])
