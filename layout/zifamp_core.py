import os
import sys

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]
import klayout.db as db

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")

# odd bends keep both ends of an rppd at its foot, and 17 or 5 bends give stripes of about 32 um
BENDS = {
    "ota.XRS1": 17, "ota.XRS2": 17, "ota.XRC": 1, "ota.XRZ1": 0, "ota.XRZ2": 0, "cmfb.XRSD": 1,
    "cmfb.XRA1": 5, "cmfb.XRA2": 5, "cmfb.XRA3": 5, "cmfb.XRA4": 5, "cmfb.XRB1": 5,
    "cmfb.XRR1": 5, "cmfb.XRR2": 5, "cmfb.XRD1": 5, "cmfb.XRD2": 5,
}
MIM_MAX_SIDE = 75  # MIM.g allows 5625 um2 a device
CAP_JOIN = 2.0  # between stacked halves, so that their TopMetal1 plates keep TM1.b apart beside the join


def micron(text):
    scale = {"u": 1, "n": 1e-3, "p": 1e-6, "m": 1e3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def sizes(block):
    """Every device's size, read from the block's own netlist."""
    mos, res, cap = {}, {}, {}
    with open(os.path.join(SPICE, f"zifamp_{block}.spice")) as netlist:
        for line in netlist:
            words = line.split("$")[0].split()
            if not words or words[0][0].upper() != "X":
                continue
            name = f"{block}.{words[0]}"
            model = [word for word in words[1:] if "=" not in word][-1]
            values = {key: micron(value) for key, value in (word.split("=", 1) for word in words if "=" in word)
                      if key in ("w", "l")}
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                fingers = round(float(next(word for word in words if word.startswith("ng=")).split("=")[1]))
                finger = round(values["w"] / fingers, 3)
                assert abs(finger * 100 - round(finger * 100)) < 1e-6, f"{name}: finger width {finger} um is off the 10 nm grid"
                mos[name] = (values["l"], finger, fingers)
            elif model == "rppd":
                res[name] = (values["w"], values["l"], BENDS[name])
            elif model == "cap_cmim":
                assert values["w"] == values["l"], name
                cap[name] = values["w"]
    return mos, res, cap


MOS, RES, CAP = ({**ota, **cmfb} for ota, cmfb in zip(sizes("ota"), sizes("cmfb")))

PORTS = ["vdd", "vss", "gp", "gn", "outp", "outn", "trimp", "trimn", "vcmref", "ib_ota", "ib_cmfb", "sensep", "sensen",
         "g16"]
# wires with DC current, at most 1 mA/um (half the kit's average density on Metal2 to Metal5) and 0.2 mA a cut:
# width in um and via cuts (columns, rows); the supplies carry up to 1.7 mA, each output 0.65 mA
DC_WIRES = {"vdd": (2.0, (2, 4)), "vss": (2.0, (2, 4)), "outp": (1.0, (2, 2)), "outn": (1.0, (2, 2))}
RES_SPACE = 0.18
RING_CORNER = 0.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("zifamp_core")
target = [top]
LAYER = {name: layout.layer(*spec) for name, spec in {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0), "Metal4.label": (50, 25),
}.items()}
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    target[0].insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def rect(layer, x1, y1, x2, y2):
    target[0].shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, bottom, top_layer, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


def shapes_of(cell, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    found = []
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            found.append(shapes.shape().dbox.transformed(shapes.dtrans()))
            shapes.next()
    return found


def um(value):
    return f"{round(value, 3):g}u"


def width_of(net):
    return DC_WIRES[net][0] if net in DC_WIRES else 0.6


def trunk_width(net):
    """Signal trunks stay under 0.39 um, so that M4 keeps its plain spacing, with one via column."""
    return DC_WIRES[net][0] if net in DC_WIRES else 0.38


def cuts(net):
    return DC_WIRES[net][1] if net in DC_WIRES else (1, 2)


connections = []  # (net, y, x where the part's Metal3 ends, line width, x where it turns to Metal4)


def tracks(points, direction, start, order, x_left):
    """Metal2 from each terminal to its net's Metal3 track, tracks stacked away from the block."""
    level, track_y = start, {}
    assert {net for _, _, net in points} <= set(order), points
    order = [net for net in order if any(name == net for _, _, name in points)]
    for net in order:
        half = width_of(net) / 2
        level += direction * half
        track_y[net] = level
        level += direction * (half + 0.6)
    for x, y, net in points:
        rect("Metal2", x - 0.15, y, x + 0.15, track_y[net] + direction * 0.3)
        via(x, track_y[net], "Metal2", "Metal3")
    for net in order:
        xs = [x for x, _, name in points if name == net]
        half = width_of(net) / 2
        rect("Metal3", x_left, track_y[net] - half, max(xs) + 0.3, track_y[net] + half)
        connections.append((net, track_y[net], x_left, width_of(net), None))
    return track_y, level


class MosRow:
    """Segments of one PCell each, side by side, sharing gate lines (top, bottom) and tracks."""

    def __init__(self, kind, segments, top_gate, bottom_gate, up, down, ring, dummy_ties=False, gap=1.2):
        self.kind, self.top_gate, self.bottom_gate = kind, top_gate, bottom_gate
        self.up, self.down, self.ring, self.dummies = up, down, ring, dummy_ties
        self.cells = []
        x = 0
        for l, finger, columns, gates in segments:
            cell = pcell(kind, w=um(finger * len(gates)), l=um(l), ng=len(gates))
            active = [box for box in shapes_of(cell, 1) if box.height() >= finger - 1e-6]
            self.cells.append((cell, x, finger, columns, gates))
            x += max(box.right for box in active) + gap
        self.length = x - gap
        self.height = max(finger for _, finger, _, _ in segments)

    def draw(self, x0, y0):
        """Places the row with its diffusion bottom at y0 and its left diffusion edge at x0."""
        top_y, bottom_y = y0 + self.height + 0.55, y0 - 0.55
        dummy_y = {1: y0 + self.height + 1.2, -1: y0 - 1.2}
        dummy_sides = set()
        points_up, points_down = [], []
        bars = {"top": [], "bottom": []}
        for cell, dx, finger, columns, gates in self.cells:
            xs = x0 + dx
            place(cell, xs, y0)
            strips = sorted({round(box.center().x, 3) for box in shapes_of(cell, 6) if box.center().y < finger})
            polys = sorted({(round(box.left, 3), round(box.right, 3)) for box in shapes_of(cell, 5)})
            assert len(strips) == len(columns) and len(polys) == len(gates), (self.kind, len(strips), len(polys))
            vias = max(1, min(10, int((finger - 0.3) / 0.41)))
            for cx, net in zip(strips, columns):
                cx += xs
                via(cx, y0 + finger / 2, "Metal1", "Metal2", 1, vias)
                assert net in self.up or net in self.down, net
                (points_up if net in self.up else points_down).append((cx, y0 + finger / 2, net))
            for index, ((left, right), net) in enumerate(zip(polys, gates)):
                left, right, gx = xs + left, xs + right, xs + (left + right) / 2
                if net == self.top_gate:
                    rect("GatPoly", left, y0 + finger, right, top_y + 0.15)
                    via(gx, top_y, "GatPoly", "Metal1")
                    bars["top"].append((left, right))
                elif net == self.bottom_gate:
                    rect("GatPoly", left, y0, right, bottom_y - 0.15)
                    via(gx, bottom_y, "GatPoly", "Metal1")
                    bars["bottom"].append((left, right))
                else:
                    # a dummy's gate joins the column beside it on the side where that column's strip runs
                    side = 0 if index == 0 else len(strips) - 1
                    assert self.dummies and net == columns[side], net
                    cx, way = xs + strips[side], 1 if net in self.up else -1
                    y = dummy_y[way]
                    rect("GatPoly", left, y0 + finger * (way > 0), right, y + 0.15 * way)
                    via(gx, y, "GatPoly", "Metal1")
                    rect("Metal1", min(gx, cx) - 0.13, y - 0.13, max(gx, cx) + 0.13, y + 0.13)
                    via(cx, y, "Metal1", "Metal2")
                    dummy_sides.add(way)
        exit_x = x0 - 0.9
        for where, y, net in (("top", top_y, self.top_gate), ("bottom", bottom_y, self.bottom_gate)):
            if not bars[where]:
                continue
            # one poly bar per segment, so that no bar crosses a dummy or the other gate's fingers
            for cell, dx, finger, columns, gates in self.cells:
                xs, xe = x0 + dx, x0 + dx + cell.dbbox().right
                mine = [span for span in bars[where] if xs <= span[0] <= xe]
                if mine:
                    rect("GatPoly", mine[0][0], y - 0.15, mine[-1][1], y + 0.15)
            rect("Metal1", exit_x - 0.35, y - 0.13, max(span[1] for span in bars[where]), y + 0.13)
            via(exit_x, y, "Metal1", "Metal3", 2, 2)
            connections.append((net, y, exit_x, 0.6, None))
        inner_top = dummy_y[1] + 0.5 if 1 in dummy_sides else top_y + 0.6
        inner_bottom = dummy_y[-1] - 0.5 if -1 in dummy_sides else bottom_y - 0.6
        inner = (x0 - 1.8, inner_bottom, x0 + self.length + 1.8, inner_top)
        outer = self.draw_ring(inner)
        tracks(points_up, 1, outer[3] + 0.6, self.up, x0 - 3.0)
        tracks(points_down, -1, outer[1] - 0.6, self.down, x0 - 3.0)

    def draw_ring(self, inner):
        left, bottom, right, top_edge = inner
        tap = "ntap1" if self.kind == "pmos" else "ptap1"
        long_side = right - left + 2
        place(pcell(tap, w=um(long_side), l="1u"), left - 1, top_edge)
        place(pcell(tap, w=um(long_side), l="1u"), left - 1, bottom - 1)
        # the sides stop short of the corners, whose contact rows would otherwise fall out of step (Cnt.b)
        side = um(top_edge - bottom - 2 * RING_CORNER)
        place(pcell(tap, w="1u", l=side), left - 1, bottom + RING_CORNER)
        place(pcell(tap, w="1u", l=side), right, bottom + RING_CORNER)
        outer = (left - 1, bottom - 1, right + 1, top_edge + 1)
        # the tap cells leave their metal short of their ends, so the corners get metal of their own
        for x1, y1, x2, y2 in ((outer[0], top_edge, outer[2], outer[3]), (outer[0], outer[1], outer[2], bottom),
                               (outer[0], outer[1], left, outer[3]), (right, outer[1], outer[2], outer[3])):
            rect("Metal1", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        if tap == "ntap1":
            rect("NWell", outer[0] - 0.24, outer[1] - 0.24, outer[2] + 0.24, outer[3] + 0.24)
        else:
            for x1, y1, x2, y2 in ((outer[0], top_edge, outer[2], outer[3]), (outer[0], outer[1], outer[2], bottom),
                                   (outer[0], outer[1], left, outer[3]), (right, outer[1], outer[2], outer[3])):
                rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        y = (bottom + top_edge) / 2
        via(left - 0.5, y, "Metal1", "Metal3", 2, 2)
        connections.append((self.ring, y, left - 0.5, 0.6, None))
        return outer


def snap(value, grid=0.01):
    return round(round(value / grid) * grid, 3)


def stripe_length(w, l, bends):
    return snap((l - bends * (2 * w + RES_SPACE)) / (bends + 1))


class ResRow:
    """rppd units side by side, each bent an odd number of times so that both its ends are at its foot."""

    def __init__(self, units, down, gap=1.2):
        self.down = down
        self.cells, x = [], 0
        for name, nets in units:
            w, l, bends = RES[name]
            assert bends % 2, f"{name}: an even bend count puts one end at the top"
            cell = pcell("rppd", w=um(w), l=um(stripe_length(w, l, bends)), b=bends, ps=um(RES_SPACE))
            self.cells.append((cell, x, nets))
            x += cell.dbbox().width() + gap
        self.length = x - gap
        self.height = max(cell.dbbox().top for cell, _, _ in self.cells)
        self.body_bottom = min(shape.bottom for cell, _, _ in self.cells for shape in shapes_of(cell, 5))

    def draw(self, x0, y0):
        points = []
        for cell, dx, nets in self.cells:
            box = cell.dbbox()
            place(cell, x0 + dx - box.left, y0)
            pads = sorted(shapes_of(cell, 8, 2), key=lambda pad: pad.center().x)
            assert all(pad.center().y < box.center().y for pad in pads), cell.name
            for pad, net in zip(pads, nets):
                x, y = x0 + dx - box.left + pad.center().x, y0 + pad.center().y
                via(x, y, "Metal1", "Metal2")
                points.append((x, y, net))
        tracks(points, -1, y0 - 1.0, self.down, x0 - 1.0)


class CapRow:
    """cap_cmim in one or two halves stacked and joined; its plates are wired from the side in main()."""

    def __init__(self, side, halves=1):
        self.side, self.halves = side, halves
        self.length = side
        self.height = halves * side + (halves - 1) * CAP_JOIN

    def draw(self, x0, y0):
        side, middle = self.side, x0 + self.side / 2
        for k in range(self.halves):
            place(pcell("cmim", w=um(side), l=um(side)), x0, y0 + k * (side + CAP_JOIN))
            if k:
                seam = y0 + k * (side + CAP_JOIN)
                rect("TopMetal1", middle - 1, seam - CAP_JOIN - 1, middle + 1, seam + 1)
                rect("Metal5", x0 - 0.6, seam - CAP_JOIN, x0 + side + 0.6, seam)


class MillerRow:
    """The switched part on top and the fixed part below it, both against the column's side, bottom plates joined."""

    def __init__(self, switched, fixed, sign):
        self.switched, self.fixed, self.sign = switched, fixed, sign
        self.side = switched
        self.height = switched + CAP_JOIN + fixed

    def draw(self, x0, y0):
        inner = x0 + self.side if self.sign < 0 else x0
        fixed_x = inner - self.fixed if self.sign < 0 else inner
        place(pcell("cmim", w=um(self.fixed), l=um(self.fixed)), fixed_x, y0)
        place(pcell("cmim", w=um(self.switched), l=um(self.switched)), x0, y0 + self.fixed + CAP_JOIN)
        rect("Metal5", fixed_x - 0.6, y0 + self.fixed, fixed_x + self.fixed + 0.6, y0 + self.fixed + CAP_JOIN)


def finger_pattern(a, b, source, fingers_each, drain_ends):
    """Columns and finger owners of two devices interdigitated on one diffusion.

    With drains at the ends the fingers run ABBA ABBA; with sources at the ends AABB BBAA, which takes an even count."""
    if drain_ends or fingers_each % 2:
        columns = [(a if k % 4 == 0 else b) if k % 2 == 0 else source for k in range(2 * fingers_each + 1)]
    else:
        pairs, order = fingers_each // 2, []
        while len(order) < 2 * pairs:
            order += [a, b, b, a]
        columns = [source]
        for drain in order[:2 * pairs]:
            columns += [drain, source]
    owners = [columns[k] if columns[k] != source else columns[k + 1] for k in range(len(columns) - 1)]
    return columns, owners


def gates_for(owners, table):
    return [table[owner] for owner in owners]


def ended(segment):
    """A dummy finger at each end of the diffusion, gate and both sides on the end column's net, so that no
    member of a pair holds a diffusion end."""
    l, finger, columns, gates = segment
    return l, finger, [columns[0]] + columns + [columns[-1]], [columns[0]] + gates + [columns[-1]]


for left, right in (("XMP10", "XMP11"), ("XMP12", "XMP13"), ("XMP1", "XMP2"), ("XMN3", "XMN4"), ("XMN8", "XMN9")):
    assert MOS[f"ota.{left}"] == MOS[f"ota.{right}"], f"{left} and {right} share a diffusion, so they must match"

# stage-2 pmos loads, fixed and steered
cols_fixed, own_fixed = finger_pattern("outn", "outp", "vdd", MOS["ota.XMP10"][2], True)
cols_steer, own_steer = finger_pattern("outn", "outp", "vdd", MOS["ota.XMP12"][2], True)
row_loads = MosRow("pmos", [
    ended((MOS["ota.XMP10"][0], MOS["ota.XMP10"][1], cols_fixed, ["ib_ota"] * len(own_fixed))),
    ended((MOS["ota.XMP12"][0], MOS["ota.XMP12"][1], cols_steer, ["cmfb"] * len(own_steer))),
], "ib_ota", "cmfb", up=["outn", "outp"], down=["vdd"], ring="vdd", dummy_ties=True)


def alone(name, drain, gate, source):
    l, finger, fingers = MOS[name]
    return l, finger, [source if k % 2 == 0 else drain for k in range(fingers + 1)], [gate] * fingers


# ota bias pmos: cascode source, bias diode, tail; and the cmfb mirror diode
row_bias = MosRow("pmos", [
    alone("ota.XMPC", "vcasc", "ib_ota", "vdd"),
    alone("ota.XMPB", "ib_ota", "ib_ota", "vdd"),
    alone("ota.XMPT", "tail", "ib_ota", "vdd"),
    alone("cmfb.XMPD", "cmfb", "cmfb", "vdd"),
], "ib_ota", "cmfb", up=["vcasc", "ib_ota", "tail", "cmfb"], down=["vdd"], ring="vdd")

# cmfb bias pmos
row_cbias = MosRow("pmos", [
    alone("cmfb.XMPB", "ib_cmfb", "ib_cmfb", "vdd"),
    alone("cmfb.XMPT", "ctail", "ib_cmfb", "vdd"),
    alone("ota.XMI1", "g4", "g16", "vdd"),
], "ib_cmfb", "g16", up=["ib_cmfb", "ctail", "g4"], down=["vdd"], ring="vdd")

# miller split switches, mirrored, with the inverter's nmos between them
assert MOS["ota.XMW1"] == MOS["ota.XMW2"]
row_split = MosRow("nmos", [
    ended(alone("ota.XMW1", "x1s", "g4", "x1")),
    alone("ota.XMI2", "g4", "g16", "vss"),
    ended(alone("ota.XMW2", "x2s", "g4", "x2")),
], "g4", "g16", up=["x1s", "x2s"], down=["x1", "x2", "g4", "vss"], ring="vss", dummy_ties=True)

# input pair in two rows, ABBA between dummy fingers on diffusions of their own, so that neither drain carries a
# dummy; the lower row starts with the other device, which makes the centroids common in both directions
assert MOS["ota.XMP1"][2] % 2 == 0
pair_dummy = (MOS["ota.XMP1"][0], MOS["ota.XMP1"][1], ["tail", "tail"], ["tail"])


def pair_row(first, second):
    columns, owners = finger_pattern(first, second, "tail", MOS["ota.XMP1"][2] // 2, True)
    return MosRow("pmos", [
        pair_dummy,
        (MOS["ota.XMP1"][0], MOS["ota.XMP1"][1], columns, gates_for(owners, {"x1": "gp", "x2": "gn"})),
        pair_dummy,
    ], "gp", "gn", up=["x1", "x2"], down=["tail"], ring="tail", dummy_ties=True, gap=0.7)


row_pair_upper = pair_row("x1", "x2")
row_pair_lower = pair_row("x2", "x1")

# cmfb pair, each in its own well
row_cpair1 = MosRow("pmos", [alone("cmfb.XMP1", "y", "sense", "s1")],
                    "sense", None, up=["y"], down=["s1"], ring="s1")
row_cpair2 = MosRow("pmos", [alone("cmfb.XMP2", "dm", "ref", "s2")],
                    "ref", None, up=["dm"], down=["s2"], ring="s2")

# cascodes, mirrored about the row's centre
left_cascode = alone("ota.XMN5", "x1", "vcasc", "trimp")
right_cascode = alone("ota.XMN6", "x2", "vcasc", "trimn")
row_cascodes = MosRow("nmos", [ended(left_cascode),
                               ended(right_cascode[:2] + (right_cascode[2][::-1], right_cascode[3]))],
                      "vcasc", None, up=["x1", "x2"], down=["trimp", "trimn"], ring="vss", dummy_ties=True)

# stage-1 loads interdigitated, with the cascode-gate replica beside them
cols_load, own_load = finger_pattern("trimp", "trimn", "vss", MOS["ota.XMN3"][2], False)
row_loads1 = MosRow("nmos", [
    ended((MOS["ota.XMN3"][0], MOS["ota.XMN3"][1], cols_load, ["cm1"] * len(own_load))),
    alone("ota.XMN7", "vrep", "vrep", "vss"),
], "cm1", "vrep", up=["trimp", "trimn", "vrep"], down=["vss"], ring="vss", dummy_ties=True)

# stage 2 interdigitated
cols_two, own_two = finger_pattern("outn", "outp", "vss", MOS["ota.XMN8"][2], False)
row_stage2 = MosRow("nmos", [ended((MOS["ota.XMN8"][0], MOS["ota.XMN8"][1], cols_two,
                                    gates_for(own_two, {"outn": "x1", "outp": "x2"})))],
                    "x1", "x2", up=["outn", "outp"], down=["vss"], ring="vss", dummy_ties=True)

# cmfb nmos mirror and transconductor in one ring
assert MOS["cmfb.XMN1"] == MOS["cmfb.XMN2"] and MOS["cmfb.XMN1"][2] == 1
row_cmfb_nmos = MosRow("nmos", [
    ended((MOS["cmfb.XMN1"][0], MOS["cmfb.XMN1"][1], ["dm", "vss", "y"], ["dm", "dm"])),
    alone("cmfb.XMNS", "cmfb", "y", "sd0"),
], "dm", "y", up=["dm", "y", "cmfb"], down=["vss", "sd0"], ring="vss", dummy_ties=True)

# resistor bank, symmetric about the axis
row_res = ResRow([
    ("ota.XRC", ("vcasc", "vrep")),
    ("ota.XRS1", ("x1", "cm1")),
    ("cmfb.XRD1", ("ctail", "s1")),
    ("cmfb.XRA1", ("sensep", "sa")),
    ("cmfb.XRA3", ("sensen", "sb")),
    ("cmfb.XRR1", ("vcmref", "ref")),
    ("cmfb.XRB1", ("sense", "vss")),
    ("cmfb.XRR2", ("ref", "vss")),
    ("cmfb.XRA4", ("sb", "sense")),
    ("cmfb.XRA2", ("sa", "sense")),
    ("cmfb.XRD2", ("ctail", "s2")),
    ("ota.XRS2", ("x2", "cm1")),
    ("cmfb.XRSD", ("sd0", "vss")),
], down=["x1", "sa", "sb", "sense", "x2", "ref", "cm1", "ctail", "s1", "s2", "sensep", "vcmref", "sensen", "vcasc",
         "vrep", "sd0", "vss"])


def cap_side(name):
    """A cap above MIM.g is drawn as two halves in parallel."""
    side = CAP[name]
    return snap(side / 2 ** 0.5) if side > MIM_MAX_SIDE else side


assert CAP["ota.XCC1"] == CAP["ota.XCC2"] <= CAP["ota.XCW1"] == CAP["ota.XCW2"] <= MIM_MAX_SIDE < CAP["cmfb.XCY"]
cap_cc1 = MillerRow(CAP["ota.XCW1"], CAP["ota.XCC1"], -1)
cap_cc2 = MillerRow(CAP["ota.XCW2"], CAP["ota.XCC2"], 1)
cap_cy = CapRow(cap_side("cmfb.XCY"), halves=2)
assert CAP["ota.XCS1"] == CAP["ota.XCS2"] <= MIM_MAX_SIDE
cap_cs1 = CapRow(CAP["ota.XCS1"])
cap_cs2 = CapRow(CAP["ota.XCS2"])
assert RES["ota.XRZ1"] == RES["ota.XRZ2"] and RES["ota.XRZ1"][2] == 0

# differential path down the axis, the cmfb and bias rows on its right below cc2, cy on its left below cc1
CENTRE = [row_split, row_loads, row_pair_upper, row_pair_lower, row_cascodes, row_loads1, row_stage2, row_res]
RIGHT = [row_bias, row_cbias, row_cpair1, row_cpair2, row_cmfb_nmos]
GAP = 1.0

# channel trunks on Metal4, in this order from the outside in; the inputs and the outputs are each kept apart by a
# bias or supply trunk
TRUNKS = ["g16", "g4", "sensep", "vcmref", "sensen", "ib_cmfb", "ctail", "s1", "s2", "sense", "ref", "dm", "y", "sd0", "cmfb",
          "gp", "vdd", "gn", "vrep", "outn", "tail", "outp", "trimp", "trimn",
          "vcasc", "vss", "cm1", "ib_ota"]
assert sorted(TRUNKS) == sorted(set(TRUNKS)) and set(PORTS) <= set(TRUNKS)
TRUNK_SPACE = 0.5
STRAPS = {"x1": -1, "x2": 1}  # the stage-1 outputs stay beside the column, on the side of their own cap
SPLIT = {"x1s": -1, "x2s": 1}  # the switched parts' top plates, reached on TopMetal1 from the column


parts = []


def draw(row, x0=0.0):
    cell = layout.create_cell(f"zifamp_core_part{len(parts)}")
    parts.append(cell)
    target[0] = cell
    start = len(connections)
    row.draw(x0, 0.0)
    target[0] = top
    return cell, cell.dbbox(), start, len(connections)


def put(part, dx, dy, far=False):
    """Places a drawn part; a part right of the axis crosses the core on Metal4, under the caps on the left, and
    the channel on Metal5."""
    cell, box, start, end = part
    dx, dy = snap(dx), snap(dy)
    place(cell, dx, dy)
    moved = box.moved(db.DVector(dx, dy))
    switch = moved.left - 1.0 if far else None
    connections[start:end] = [(net, y + dy, x + dx, line, switch) for net, y, x, line, _ in connections[start:end]]
    return moved


def main(path):
    # centre column, top down
    placed, cursor = [], 0.0
    for row in CENTRE:
        part = draw(row, snap(-row.length / 2))
        placed.append(put(part, 0, cursor - part[1].top))
        cursor = placed[-1].bottom - GAP
        if row is row_pair_upper:
            pair_tracks = {net: y for net, y, _, _, _ in connections[part[2]:part[3]] if net in STRAPS}
        if row is row_res:
            cm1_track = next(y for net, y, _, _, _ in connections[part[2]:part[3]] if net == "cm1")
    centre_bottom = placed[-1].bottom
    half = max(-min(box.left for box in placed), max(box.right for box in placed)) + GAP + 1.6

    # miller caps level with the top of the column, mirrored about the axis, and high enough for the split tracks
    split_ys = [y for name, y, _, _, _ in connections if name in SPLIT]
    cc_top = snap(max(placed[0].top - 0.6, max(split_ys) + 2.0))
    cc_bottom = cc_top - cap_cc1.height
    placed.append(put(draw(cap_cc1), -half - cap_cc1.side, cc_bottom))
    placed.append(put(draw(cap_cc2), half, cc_bottom))
    fixed_top = cc_bottom + cap_cc1.fixed

    # stage-1 outputs on Metal5 straps beside the column, x1 on the left and x2 on the right; each fixed part's
    # top plate joins its strap at the strap's via nearest the plate's middle
    pads = []
    for net, sign in STRAPS.items():
        x = sign * (half - 2.6)
        ys = [y for name, y, _, _, _ in connections if name == net]
        plate_y = min(ys, key=lambda y: abs(y - (cc_bottom + fixed_top) / 2))
        assert cc_bottom + 1.0 < plate_y < fixed_top - 1.0, "no strap via level with the fixed miller cap"
        for name, y, start, line, _ in connections:
            if name == net:
                rect("Metal3", x - sign * 0.35, y - line / 2, start, y + line / 2)
                via(x, y, "Metal3", "TopMetal1" if y == plate_y else "Metal5", 2, 2)
        rect("Metal5", x - 0.3, min(ys) - 0.35, x + 0.3, max(ys) + 0.35)
        rect("TopMetal1", x, plate_y - 1, sign * (half + 2), plate_y + 1)
        pads += ys

    # the switched parts' top plates straight out from the split row's drain tracks, above the straps' ends
    for net, sign in SPLIT.items():
        x = sign * (half - 2.6)
        for name, y, start, line, _ in connections:
            if name == net:
                assert fixed_top + CAP_JOIN + 1.0 < y < cc_top - 1.0, "the split track misses its miller cap"
                rect("Metal3", x - sign * 0.35, y - line / 2, start, y + line / 2)
                via(x, y, "Metal3", "TopMetal1", 2, 2)
                rect("TopMetal1", x, y - 1, sign * (half + 2), y + 1)
                pads.append(y)

    # sense caps over the resistor bank, mirrored, each just inside its own strap; M5.f keeps the bottom plate
    # 0.6 um off the strap and its vias
    bank = placed[len(CENTRE) - 1]
    bodies_top = bank.top
    bodies_bottom = bank.top - row_res.height + row_res.body_bottom
    for sign, cap in ((-1, cap_cs1), (1, cap_cs2)):
        strap_x = sign * (half - 2.6)
        outer = strap_x - sign * (0.35 + 0.75 + 0.6)
        y0 = snap((bodies_top + bodies_bottom - cap.side) / 2)
        assert bodies_bottom <= y0 - 0.6 and y0 + cap.side + 0.6 <= bodies_top, "a sense cap overhangs the bank"
        x0 = snap(outer if sign < 0 else outer - cap.side)
        put(draw(cap), x0, y0)

        # top plate to the strap on TopMetal1 at mid height
        y = snap(y0 + cap.side / 2)
        via(strap_x, y, "Metal5", "TopMetal1", 2, 2)
        rect("TopMetal1", strap_x, y - 1, x0 + cap.side / 2, y + 1)

        # bottom plate down to the cm1 track on a Metal5 tab at the cap's centre line
        x = snap(x0 + cap.side / 2)
        via(x, cm1_track, "Metal3", "Metal5", 2, 2)
        rect("Metal5", x - 0.5, cm1_track - 0.35, x + 0.5, y0)

    # cmfb and bias rows stacked on the right, clear of the cap's plate; a row moves down until none of its lines,
    # which cross the core on Metal4, meets a strap's via
    cursor = cc_bottom - 0.6 - GAP
    for row in RIGHT:
        part = draw(row)
        lines = [(y, line) for _, y, _, line, _ in connections[part[2]:part[3]]]
        dy = cursor - part[1].top
        while any(abs(y + dy - pad) < line / 2 + 0.35 + 0.3 for y, line in lines for pad in pads):
            dy -= 0.2
        placed.append(put(part, half - part[1].left, dy, far=True))
        cursor = placed[-1].bottom - GAP

    # cy below cc1, level with the bottom of the column unless the miller caps push it lower
    cy_bottom = min(centre_bottom + 0.6, snap(cc_bottom - 0.6 - GAP - 0.6 - cap_cy.height - 0.05))
    placed.append(put(draw(cap_cy), -half - cap_cy.side, cy_bottom))

    # the caps are wired from their outer sides, on levels that no line towards the channel takes: Metal3 lines
    # of the column, Metal4 lines of the right-hand parts and the straps' vias
    taken = [(y, line / 2) for _, y, _, line, _ in connections] + [(y, 0.35) for y in pads]

    def level(top_y, bottom_y, away=None, width=0.7):
        y = snap(top_y)
        while any(abs(y - other) < half_width + width / 2 + 0.3 for other, half_width in taken) or \
                (away is not None and abs(y - away) < 4.0):
            y = snap(y - 0.05)
            assert y > bottom_y, "no free level beside a cap"
        taken.append((y, width / 2))
        return y

    # zero resistors outside the miller caps; outp crosses the core on Metal4 like the right-hand parts
    out_y = level(cc_top - 1.0, cc_top - cap_cc1.side + 1.0)
    z_y = level(out_y - 4.0, cc_top - cap_cc1.side + 1.0, away=out_y)
    w, l, _ = RES["ota.XRZ1"]
    resistor = pcell("rppd", w=um(w), l=um(l), b=0)
    ends = sorted(shapes_of(resistor, 8, 2), key=lambda pad: pad.center().y)
    middle = (ends[0].center().y + ends[-1].center().y) / 2
    for sign, out, plate_edge in ((-1, "outn", -half - cap_cc1.side - 0.6), (1, "outp", half + cap_cc2.side + 0.6)):
        x = plate_edge + sign * 2.2
        origin = db.DVector(x - resistor.dbbox().center().x, (out_y + z_y) / 2 - middle)
        place(resistor, origin.x, origin.y)
        for pad, y in zip(ends, sorted((z_y, out_y))):
            pad_y = pad.center().y + origin.y
            via(x, pad_y, "Metal1", "Metal2")
            rect("Metal2", x - 0.15, min(pad_y, y), x + 0.15, max(pad_y, y))
        via(x, z_y, "Metal2", "Metal5", 2, 2)
        rect("Metal5", x, z_y - 0.5, plate_edge - sign * 0.6, z_y + 0.5)
        via(x, out_y, "Metal2", "Metal3", 2, 2)
        connections.append((out, out_y, x, 0.6, x if sign > 0 else None))

    # cy's plates from its left side
    x = -half - cap_cy.side - 0.6 - 2.2
    for net, layer, strip in (("y", "TopMetal1", 2.0), ("vss", "Metal5", 1.0)):
        y = level(cy_bottom + cap_cy.height - 1.0, cy_bottom + 1.0, width=max(strip, 0.7))
        via(x, y, "Metal3", layer, 2, 2)
        rect(layer, x, y - strip / 2, x + 2.2 + 0.6 + 2, y + strip / 2)
        connections.append((net, y, x, 0.6, None))

    # trunks
    edge = snap(top.dbbox().left - GAP)
    crossing = edge + 1.0
    trunk_x, x = {}, edge
    for net in reversed(TRUNKS):
        x -= trunk_width(net) / 2 + TRUNK_SPACE
        trunk_x[net] = x
        x -= trunk_width(net) / 2
    seen = {net for net, _, _, _, _ in connections}
    assert seen <= set(TRUNKS) | set(STRAPS) | set(SPLIT) | {"sa", "sb"}, seen - set(TRUNKS)
    for net in TRUNKS:
        ys = [y for name, y, _, _, _ in connections if name == net]
        assert ys, net
        half_width, (columns, rows) = trunk_width(net) / 2, cuts(net)
        tx = trunk_x[net]
        rect("Metal4", tx - half_width, min(ys) - 0.6, tx + half_width, max(ys) + 0.6)
        for name, y, start, line, switch in connections:
            if name != net:
                continue
            if switch is None:
                rect("Metal3", tx - 0.4, y - line / 2, start, y + line / 2)
                via(tx, y, "Metal3", "Metal4", columns, rows)
            else:
                rect("Metal3", switch - 0.35, y - line / 2, start, y + line / 2)
                via(switch, y, "Metal3", "Metal4", 2, 2)
                rect("Metal4", crossing - 0.35, y - line / 2, switch + 0.35, y + line / 2)
                via(crossing, y, "Metal4", "Metal5", 2, 2)
                rect("Metal5", tx - 0.4, y - line / 2, crossing + 0.35, y + line / 2)
                via(tx, y, "Metal4", "Metal5", columns, rows)
        if net in PORTS:
            top.shapes(LAYER["Metal4.label"]).insert(db.DText(net, db.DTrans(db.DVector(tx, max(ys)))))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"zifamp_core: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1])
