import os

import pya

# DEVICES
# Sizes equal the schematics'. A device of several units is split into equal
# parallel fingers (MOS) or equal series segments (resistors), which LVS merges.
# place is the cell of the group that draws the device.
# name, kind, w, l, ng, units, place
DEVICES = [
    ("Rbias1",   "rhigh", "0.5u",  "25u",   1, 2, "input_bias"),
    ("Rbias2",   "rhigh", "0.5u",  "25u",   1, 2, "input_bias"),
    ("Rsense1",  "rhigh", "0.5u",  "50u",   1, 4, "input_bias"),
    ("Rsense2",  "rhigh", "0.5u",  "50u",   1, 4, "input_bias"),
    ("Moffset",  "nmos",  "0.15u", "2u",    1, 1, "input_bias"),
    ("Moffseten", "nmos", "0.5u",  "0.13u", 1, 1, "input_bias"),
    ("Mstin",    "nmos",  "1u",    "0.13u", 1, 1, "reset_steer"),
    ("Mstinb",   "nmos",  "1u",    "0.13u", 1, 1, "reset_steer"),
    ("Msink",    "nmos",  "3.4u",  "1u",    1, 2, "reset_sink"),
    ("Mreplica", "nmos",  "3.4u",  "1u",    1, 2, "reset_sink"),
    ("Rsink",    "rppd",  "0.5u",  "3.6u",  1, 1, "reset_sink"),
    ("Rreplica", "rppd",  "0.5u",  "3.6u",  1, 1, "reset_sink"),
    ("Msinken",  "nmos",  "2u",    "0.13u", 1, 1, "reset_sink"),
    ("Mrepen",   "nmos",  "2u",    "0.13u", 1, 1, "reset_sink"),
    ("Mrepsw",   "nmos",  "1u",    "0.13u", 1, 1, "reset_sink"),
    ("Msource",  "pmos",  "4u",    "0.5u",  1, 2, "reset_source"),
    ("Mdiode",   "pmos",  "4u",    "0.5u",  1, 2, "reset_source"),
    ("Mup",      "pmos",  "13.5u", "1.5u",  1, 1, "autotune"),
    ("Muptune",  "pmos",  "1u",    "0.13u", 1, 1, "autotune"),
    ("Mupdump",  "pmos",  "1u",    "0.13u", 1, 1, "autotune"),
    ("Mdntune",  "nmos",  "0.5u",  "0.13u", 1, 1, "autotune"),
    ("Mdndump",  "nmos",  "0.5u",  "0.13u", 1, 1, "autotune"),
    ("Mdown",    "nmos",  "3.9u",  "2u",    1, 1, "autotune"),
    ("Mdownen",  "nmos",  "4u",    "0.13u", 1, 1, "autotune"),
    ("Minvn",    "nmos",  "0.5u",  "0.13u", 1, 1, "autotune"),
    ("Minvp",    "pmos",  "1u",    "0.13u", 1, 1, "autotune"),
    ("Ctune",    "cmim",  "11.4u", "11.4u", 1, 1, "autotune"),
]

PORTS = "vdd vss in inb vcm cm_sense src_bias reset reset_b out tune dump cp_nbias cp_pbias en nbias".split()

OUTPUT = "build/gds/receiver_core.gds"

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0), "mim": (36, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]
WIDTH = 0.3       # signal wires and via pads
PITCH = 0.6       # routing tracks
PMOS_GAP = 0.7    # Activ to Activ, so that the pSD of two PMOS PCells stays 0.31 apart
WELL_GAP = 0.94   # n tap ring to p tap ring, the n-well 0.7 clear of the p+ ring


def um(value):
    return float(value.rstrip("u"))


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    def __init__(self, name, kind, w, l, ng, units, place):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.ng, self.units, self.place = ng, units, place

    def unit_params(self):
        if self.kind in ("nmos", "pmos"):
            # the wiring below reaches a source and a drain strip per unit
            assert self.ng == 1, f"{self.name}: split it into units rather than fingers"
            return {"w": f"{um(self.w) / self.units:.3f}u", "l": self.l, "ng": str(self.ng)}
        if self.kind in ("rhigh", "rppd"):
            return {"w": self.w, "l": f"{um(self.l) / self.units:.3f}u", "b": "0"}
        return {"w": self.w, "l": self.l}


class DeviceTable(dict):
    """The devices by name, each readable only while the group of its place is drawn."""

    def __init__(self, rows):
        super().__init__((row[0], Device(*row)) for row in rows)
        self.group, self.drawn = None, set()

    def __getitem__(self, name):
        device = super().__getitem__(name)
        assert device.place == self.group, f"{name} is placed in {device.place}, not in {self.group}"
        self.drawn.add(name)
        return device


DEV = DeviceTable(DEVICES)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("receiver_core")
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# DRAWING PRIMITIVES

def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, layer, points, width=WIDTH):
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


CUT_SITES = {}


def via(cell, point, lower, upper, across=False):
    x, y = point
    first, last = METALS.index(lower), METALS.index(upper)
    for metal in METALS[first:last + 1]:
        box(cell, metal, x - WIDTH / 2, y - WIDTH / 2, x + WIDTH / 2, y + WIDTH / 2)
    # a pad with no wire of its own must still meet the metal area rule
    for metal in METALS[first + 1:last]:
        dx, dy = (0.25, 0.15) if across else (0.15, 0.25)
        box(cell, metal, x - dx, y - dy, x + dx, y + dy)
    # where two taps of one net fall on nearly the same spot, the first cut is kept and the pads joined
    for k, cut in enumerate(CUTS[first:last]):
        sites = CUT_SITES.setdefault((cell.cell_index(), cut), [])
        near = [(u, v) for u, v in sites if abs(u - x) < 0.41 and abs(v - y) < 0.41]
        if near:
            u, v = near[0]
            for metal in METALS[first + k:first + k + 2]:
                wire(cell, metal, [(u, v), (x, v), (x, y)])
            continue
        sites.append((x, y))
        box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def shapes_of(cell, layer, trans):
    found = set()
    it = cell.begin_shapes_rec(LAYER[layer])
    while not it.at_end():
        if not it.shape().is_text():
            b = it.shape().dbbox().transformed(it.dtrans()).transformed(trans)
            found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        it.next()
    return sorted(found)


class Part:
    """A kit PCell with the lower left corner of its bounding box (or its Activ) at (x, y)."""

    def __init__(self, cell, kind, params, x, y, anchor="box"):
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev")
        b = pcell.dbbox()
        if anchor == "activ":
            b = pya.DBox(*max(shapes_of(pcell, "activ", pya.DTrans()), key=lambda r: (r[2] - r[0]) * (r[3] - r[1])))
        trans = pya.DTrans(pya.DVector(x - b.left, y - b.bottom))
        cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        self.cell = cell
        self.box = pcell.dbbox().transformed(trans)
        self.m1 = shapes_of(pcell, "m1", trans)
        self.poly = shapes_of(pcell, "poly", trans)
        activ = shapes_of(pcell, "activ", trans)
        if kind in ("nmos", "pmos"):
            self.activ = max(activ, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            self.strips = sorted(self.m1)
            self.gates = sorted(self.poly)
        if kind in ("rhigh", "rppd"):
            heads = sorted(self.m1, key=lambda r: r[1])
            self.heads = [((r[0] + r[2]) / 2, (r[1] + r[3]) / 2) for r in (heads[0], heads[-1])]
        if kind == "cmim":
            self.plate = shapes_of(pcell, "m5", trans)[0]
            self.top_plate = shapes_of(pcell, "tm1", trans)[0]

    def strip(self, index):
        r = self.strips[index]
        return (r[0] + r[2]) / 2, r

    def gate_pad(self, side="bottom", shift=0.0):
        """Poly from every finger to a contacted pad beyond the end cap, returns the pad centre.

        A shifted pad leaves room for a metal1 strap from the strip on the other side."""
        first, last = self.gates[0], self.gates[-1]
        xc = (first[0] + last[2]) / 2 + shift
        if side == "bottom":
            edge = first[1]
            yc = edge - 0.32
        else:
            edge = first[3]
            yc = edge + 0.32
        for g in self.gates:
            box(self.cell, "poly", g[0], edge, g[2], yc)
        box(self.cell, "poly", min(first[0], xc), yc - 0.065, max(last[2], xc), yc + 0.065)
        box(self.cell, "poly", min(first[0], xc - 0.18), yc - 0.18, max(last[2], xc + 0.18), yc + 0.18)
        box(self.cell, "cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(self.cell, "m1", xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
        return xc, yc


def ring(cell, x1, y1, x2, y2, kind, width=0.4):
    """Hand-drawn tap ring: p+ in the substrate ('p') or n+ in its own n-well ('n')."""
    inner = (x1 + width, y1 + width, x2 - width, y2 - width)
    region = pya.Region(pya.Box(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))) - \
        pya.Region(pya.Box(pya.DBox(*inner).to_itype(layout.dbu)))
    cell.shapes(LAYER["activ"]).insert(region)
    cell.shapes(LAYER["m1"]).insert(region)
    if kind == "p":
        cell.shapes(LAYER["psd"]).insert(region.sized(int(0.03 / layout.dbu)))
    else:
        box(cell, "nwell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
    half = width / 2
    for (xa, ya, xb, yb) in ((x1 + half, y1 + half, x2 - half, y1 + half), (x1 + half, y2 - half, x2 - half, y2 - half),
                             (x1 + half, y1 + half, x1 + half, y2 - half), (x2 - half, y1 + half, x2 - half, y2 - half)):
        length = max(xb - xa, yb - ya)
        count = int(length / 0.4) + 1
        step = length / (count - 1)
        for i in range(count):
            x = snap(xa + (step * i if xb > xa else 0))
            y = snap(ya + (step * i if yb > ya else 0))
            box(cell, "cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


class Group:
    """Devices and wiring drawn in a cell of their own, placed in the top cell by its bounding box."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        DEV.group = name
        self.points = {}
        self.offset = pya.DVector()
        self.instance = None

    def place(self, x, y):
        b = self.cell.dbbox()
        self.offset = pya.DVector(snap(x - b.left), snap(y - b.bottom))
        if self.instance is None:
            self.instance = top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(self.offset)))
        else:
            self.instance.dcplx_trans = pya.DCplxTrans(pya.DTrans(self.offset))

    def box(self):
        return self.cell.dbbox().moved(self.offset)

    def at(self, name):
        x, y = self.points[name]
        return x + self.offset.x, y + self.offset.y


# INPUT BIAS ARRAY
# Rbias (A, B) and Rsense (C, D) in two tiers of segments, common centroid about
# the array centre and mirrored about its axis, so in and inb see the same wiring.

ARRAY_UPPER = "CBDCAD"
ARRAY_LOWER = "DACDBC"
ARRAY_NAMES = {"A": "Rbias1", "B": "Rbias2", "C": "Rsense1", "D": "Rsense2"}


def build_array():
    g = Group("input_bias")
    c = g.cell
    segment = DEV["Rbias1"].unit_params()
    for name in ARRAY_NAMES.values():
        assert DEV[name].unit_params() == segment, f"{name} is no whole number of segments"
    probe = layout.create_cell("rhigh", "SG13_dev", segment)
    pitch = probe.dbbox().width() + 0.42   # SalBlock spacing between segments
    columns = len(ARRAY_UPPER) + 2

    lower = [Part(c, "rhigh", segment, i * pitch, 0) for i in range(columns)]
    mid_low = lower[0].heads[1][1]
    mid_tracks = [mid_low + 0.6 + PITCH * k for k in range(4)]
    shift = mid_low + 3.0 - lower[0].heads[0][1]
    upper = [Part(c, "rhigh", segment, i * pitch, shift) for i in range(columns)]
    top_head = upper[0].heads[1][1]
    top_tracks = [top_head + 0.6 + PITCH * k for k in range(3)]
    bottom_head = lower[0].heads[0][1]
    sense_track = bottom_head - 0.6
    trunk = sense_track - PITCH
    shield = trunk - PITCH
    x_of = [part.heads[0][0] for part in lower]

    def seg(tier, p):
        return (lower if tier == "L" else upper)[p + 1]

    # dummy columns shorted to the ring
    margin = 1.62   # nbias and cm_sense run inside the ring, one on each side
    ring_box = (-margin, shield - 2.1, columns * pitch - 0.42 + margin, top_tracks[-1] + 1.0)
    for i in (0, columns - 1):
        x = x_of[i]
        wire(c, "m1", [(x, ring_box[1] + 0.2), (x, top_head)])

    def letters(tier, *ps):
        return "".join(sorted((ARRAY_LOWER if tier == "L" else ARRAY_UPPER)[p] for p in ps))

    # middle channel
    # Lower segments rise on metal3 and upper ones come down on metal1, so the two
    # stubs of one column never meet.
    def mid_link(track, low_p, up_p):
        assert ARRAY_LOWER[low_p] == ARRAY_UPPER[up_p], "a link joins segments of one resistor"
        y = mid_tracks[track]
        xl, yl = seg("L", low_p).heads[1]
        xu, yu = seg("U", up_p).heads[0]
        via(c, (xl, yl), "m1", "m3", across=True)
        wire(c, "m3", [(xl, yl), (xl, y)])
        via(c, (xl, y), "m2", "m3")
        wire(c, "m1", [(xu, yu), (xu, y)])
        via(c, (xu, y), "m1", "m2")
        wire(c, "m2", [(xl, y), (xu, y)])

    mid_link(0, 1, 4)   # A
    mid_link(1, 4, 1)   # B
    mid_link(2, 2, 0)   # C
    mid_link(2, 3, 5)   # D
    mid_link(3, 5, 3)   # C
    mid_link(3, 0, 2)   # D

    # top channel
    def top_link(track, ps):
        assert len(set(letters("U", *ps))) == 1 or letters("U", *ps) == "AB", "a top track joins one resistor or vcm"
        y = top_tracks[track]
        for p in ps:
            x, yh = seg("U", p).heads[1]
            wire(c, "m1", [(x, yh), (x, y)])
            via(c, (x, y), "m1", "m2")
        return y

    top_link(0, (0, 3))   # C
    top_link(1, (2, 5))   # D
    y_vcm = top_link(2, (1, 4))
    x_vcm = x_of[2] + pitch / 2
    wire(c, "m2", [(seg("U", 0).heads[1][0], top_tracks[0]), (seg("U", 3).heads[1][0], top_tracks[0])])
    wire(c, "m2", [(seg("U", 2).heads[1][0], top_tracks[1]), (seg("U", 5).heads[1][0], top_tracks[1])])
    wire(c, "m2", [(seg("U", 1).heads[1][0], y_vcm), (seg("U", 4).heads[1][0], y_vcm)])
    via(c, (x_vcm, y_vcm), "m2", "m3")
    wire(c, "m3", [(x_vcm, y_vcm), (x_vcm, ring_box[3] + 0.6)])
    g.points["vcm"] = (x_vcm, ring_box[3] + 0.6)

    # bottom channel
    assert letters("L", 1, 2) == "AC" and letters("L", 3, 4) == "BD" and letters("L", 0, 5) == "CD"
    for pair, net in (((1, 2), "in"), ((3, 4), "inb")):
        (xa, y), (xb, _) = seg("L", pair[0]).heads[0], seg("L", pair[1]).heads[0]
        wire(c, "m1", [(xa, y), (xb, y)])
        xm = (xa + xb) / 2
        wire(c, "m1", [(xm, y), (xm, trunk)])
        via(c, (xm, trunk), "m1", "m2")
        g.points[net + "_tap"] = (xm, trunk)
    for p in (0, 5):
        x, y = seg("L", p).heads[0]
        wire(c, "m1", [(x, y), (x, sense_track)])
        via(c, (x, sense_track), "m1", "m2")
    x_sense = ring_box[2] - 0.8
    wire(c, "m2", [(seg("L", 0).heads[0][0], sense_track), (x_sense, sense_track)])
    via(c, (x_sense, sense_track), "m2", "m3")
    wire(c, "m3", [(x_sense, sense_track), (x_sense, ring_box[3] + 0.6)])
    g.points["cm_sense"] = (x_sense, ring_box[3] + 0.6)

    # offset device under the in tap, its enable beside it
    off_cell = layout.create_cell("nmos", "SG13_dev", DEV["Moffset"].unit_params())
    x_in = g.points["in_tap"][0]
    off = Part(c, "nmos", DEV["Moffset"].unit_params(), x_in - 0.15, shield - 0.35 - off_cell.dbbox().height())
    off_en = Part(c, "nmos", DEV["Moffseten"].unit_params(), off.activ[2] + 0.6, off.activ[1], anchor="activ")
    xd, rd = off.strip(0)
    wire(c, "m1", [(xd, (rd[1] + rd[3]) / 2), (xd, trunk)])
    y_link = off.activ[1] + 0.075
    wire(c, "m1", [(off.strip(1)[0], y_link), (off_en.strip(0)[0], y_link)])
    xs, rs = off_en.strip(1)
    wire(c, "m1", [(xs, (rs[1] + rs[3]) / 2), (xs, ring_box[1] + 0.2)], 0.16)
    g.points["en"] = off_en.gate_pad("bottom", -0.3)
    via(c, g.points["en"], "m1", "m3")
    gx, gy = off.gate_pad("bottom")
    x_nbias = ring_box[0] + 0.8
    via(c, (gx, gy), "m1", "m2")
    wire(c, "m2", [(gx, gy), (x_nbias, gy)])
    via(c, (x_nbias, gy), "m2", "m3")
    wire(c, "m3", [(x_nbias, gy), (x_nbias, ring_box[3] + 0.6)])
    g.points["nbias"] = (x_nbias, ring_box[3] + 0.6)

    # in and inb on metal2, grounded metal2 below
    g.points["in"] = (ring_box[0] - 0.6, trunk)
    g.points["inb"] = (ring_box[2] + 0.6, trunk)
    wire(c, "m2", [g.points["in"], g.points["in_tap"]])
    wire(c, "m2", [g.points["inb_tap"], g.points["inb"]])
    wire(c, "m2", [(ring_box[0] + 0.2, shield), (ring_box[2] - 0.2, shield)])
    for x in (ring_box[0] + 0.2, ring_box[2] - 0.2):
        via(c, (x, shield), "m1", "m2")

    ring(c, *ring_box, "p")
    g.points["vss"] = (ring_box[2] - 0.2, ring_box[1] + 0.2)
    g.ring = ring_box
    return g


def height_of(name):
    return um(DEV[name].unit_params()["w"]) / DEV[name].ng


def activ_width(name):
    probe = layout.create_cell(DEV[name].kind, "SG13_dev", DEV[name].unit_params())
    return max(r[2] - r[0] for r in shapes_of(probe, "activ", pya.DTrans()))


# RESET SINK
# Msink and Mreplica interleaved as units with a dummy at each end, their
# degeneration resistors beside each other above them, the enables on top.

def build_sink():
    g = Group("reset_sink")
    c = g.cell
    unit = DEV["Msink"].unit_params()
    assert DEV["Mreplica"].unit_params() == unit, "Msink and Mreplica units differ"
    assert DEV["Msink"].units % 2 == 0, "Msink needs an even number of units"
    order = ["dummy"] + ["Msink", "Mreplica"] * (DEV["Msink"].units // 2)
    order += order[:0:-1] + ["dummy"]
    probe = layout.create_cell("nmos", "SG13_dev", unit)
    pitch = probe.dbbox().width() + 0.5
    units = [Part(c, "nmos", unit, i * pitch, 0, anchor="activ") for i in range(len(order))]
    y0 = units[0].activ[1]
    half = len(order) // 2
    left_edge, right_edge = units[0].box.left - 0.9, units[-1].box.right + 0.9

    # gates on tune, dummies to the ring
    pads = [part.gate_pad("top") for part in units]
    gy = pads[0][1]
    for i in (0, len(order) - 1):
        part = units[i]
        for k in (0, 1):
            x, r = part.strip(k)
            wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, gy)], 0.16)
        edge = left_edge + 0.2 if i == 0 else right_edge - 0.2
        wire(c, "m1", [(edge, gy), (part.strip(0 if i else 1)[0], gy)])
    for x, y in pads[1:-1]:
        via(c, (x, y), "m1", "m2")
    x_tune = left_edge + 0.9
    wire(c, "m2", [(x_tune, gy), (pads[-2][0], gy)])
    via(c, (x_tune, gy), "m2", "m3")

    # sources up, drains down
    track = {"sink_source": gy + PITCH, "replica_source": gy + 2 * PITCH,
             "sink_drain": y0 - PITCH, "replica_drain": y0 - 2 * PITCH}
    taps = {net: [] for net in track}
    for i, name in enumerate(order):
        if name == "dummy":
            continue
        prefix = "sink" if name == "Msink" else "replica"
        source, drain = (0, 1) if i < half else (1, 0)
        for k, net in ((source, prefix + "_source"), (drain, prefix + "_drain")):
            x, r = units[i].strip(k)
            wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, track[net])])
            via(c, (x, track[net]), "m1", "m2")
            taps[net].append(x)

    # degeneration resistors
    res = DEV["Rsink"].unit_params()
    assert DEV["Rreplica"].unit_params() == res, "Rsink and Rreplica differ"
    probe = layout.create_cell("rppd", "SG13_dev", res)
    rpitch = probe.dbbox().width() + 0.42
    middle = (units[0].box.left + units[-1].box.right) / 2
    rnames = ["dummy", "Rsink", "Rreplica", "dummy"]
    rx0 = snap(middle - len(rnames) * rpitch / 2 + 0.21)
    ry0 = track["replica_source"] + 0.45
    resistors = [Part(c, "rppd", res, rx0 + i * rpitch, ry0) for i in range(len(rnames))]
    top_head = resistors[0].heads[1][1]
    track["sink_enable"] = top_head + PITCH
    track["replica_enable"] = top_head + 2 * PITCH
    taps["sink_enable"], taps["replica_enable"] = [], []
    for part, name in zip(resistors, rnames):
        (xb, yb), (xt, yt) = part.heads
        if name == "dummy":
            wire(c, "m1", [(xb, yb), (xt, yt)])
            edge = left_edge + 0.2 if part is resistors[0] else right_edge - 0.2
            wire(c, "m1", [(xb, (yb + yt) / 2), (edge, (yb + yt) / 2)])
            continue
        prefix = "sink" if name == "Rsink" else "replica"
        wire(c, "m1", [(xb, yb), (xb, track[prefix + "_source"])])
        via(c, (xb, track[prefix + "_source"]), "m1", "m2")
        taps[prefix + "_source"].append(xb)
        wire(c, "m1", [(xt, yt), (xt, track[prefix + "_enable"])])
        via(c, (xt, track[prefix + "_enable"]), "m1", "m2")
        taps[prefix + "_enable"].append(xt)

    # enables
    en = DEV["Msinken"].unit_params()
    assert DEV["Mrepen"].unit_params() == en, "Msinken and Mrepen differ"
    probe = layout.create_cell("nmos", "SG13_dev", en)
    ey0 = track["replica_enable"] + 0.6
    gap = 1.2
    enables = [Part(c, "nmos", en, snap(middle - gap / 2 - probe.dbbox().width()), ey0, anchor="activ"),
               Part(c, "nmos", en, snap(middle + gap / 2), ey0, anchor="activ")]
    en_pads = []
    for part, prefix, drain in ((enables[0], "sink", 1), (enables[1], "replica", 0)):
        en_pads.append(part.gate_pad("top", 0.3 if drain == 1 else -0.3))
        x, r = part.strip(drain)
        wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, track[prefix + "_enable"])])
        via(c, (x, track[prefix + "_enable"]), "m1", "m2")
        taps[prefix + "_enable"].append(x)
    ring_top = en_pads[0][1] + 1.0
    for part, source in ((enables[0], 0), (enables[1], 1)):
        x, r = part.strip(source)
        wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, ring_top - 0.2)])
    for x, y in en_pads:
        via(c, (x, y), "m1", "m2")
    wire(c, "m2", [en_pads[0], en_pads[1]])
    via(c, (middle, en_pads[0][1]), "m2", "m4")

    # replica steering switch
    params = DEV["Mrepsw"].unit_params()
    height = um(params["w"]) / DEV["Mrepsw"].ng
    sw = Part(c, "nmos", params, x_tune + 0.9, track["replica_drain"] - PITCH - height, anchor="activ")
    x, r = sw.strip(0)
    wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, track["replica_drain"])])
    via(c, (x, track["replica_drain"]), "m1", "m2")
    taps["replica_drain"].append(x)
    x_src, r = sw.strip(1)
    y_src = (r[1] + r[3]) / 2
    via(c, (x_src, y_src), "m1", "m3")
    x_vdd, y_pad = sw.gate_pad("bottom", -0.3)
    via(c, (x_vdd, y_pad), "m1", "m3")
    main = (left_edge, y_pad - 1.0, right_edge, ring_top)

    for net, xs in taps.items():
        reach = max(0.0, 0.25 - (max(xs) - min(xs)) / 2)
        wire(c, "m2", [(min(xs) - reach, track[net]), (max(xs) + reach, track[net])])

    # sink_drain down to the bus, the steering pair being under the array
    x_drain = max(taps["sink_drain"])
    via(c, (x_drain, track["sink_drain"]), "m2", "m3")

    # drops to the buses, en on metal4 across the sink
    y_exit = main[1] - 0.6
    wire(c, "m4", [(middle, en_pads[0][1]), (middle, y_exit)])
    via(c, (middle, y_exit), "m3", "m4")
    g.points["en"] = (middle, y_exit)
    for net, x, y in (("tune", x_tune, gy), ("src_bias", x_src, y_src), ("vdd", x_vdd, y_pad),
                      ("sink_drain", x_drain, track["sink_drain"])):
        wire(c, "m3", [(x, y), (x, y_exit)])
        g.points[net] = (x, y_exit)

    ring(c, *main, "p")
    g.points["vss"] = (main[0] + 0.2, main[1] + 0.2)
    return g


# RESET STEERING PAIR
# Mstin and Mstinb under the array, mirrored about its axis (x = 0 here), each
# drain below its own tap and the shared source in the middle. reset and reset_b
# leave to the left under the gate pads.

def build_steer(reach):
    g = Group("reset_steer")
    c = g.cell
    params = DEV["Mstin"].unit_params()
    assert DEV["Mstinb"].unit_params() == params, "Mstin and Mstinb differ"
    probe = layout.create_cell("nmos", "SG13_dev", params)
    activ = max(shapes_of(probe, "activ", pya.DTrans()), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    strips = sorted(shapes_of(probe, "m1", pya.DTrans()))
    left_strip = (strips[0][0] + strips[0][2]) / 2 - activ[0]
    right_strip = (strips[-1][0] + strips[-1][2]) / 2 - activ[0]
    stin = Part(c, "nmos", params, snap(-reach - left_strip), 0, anchor="activ")
    stinb = Part(c, "nmos", params, snap(reach - right_strip), 0, anchor="activ")
    assert stinb.activ[0] - stin.activ[2] >= 0.6, "taps too close for the steering pair"

    # shared source, drains towards the taps
    ym = height_of("Mstin") / 2
    (xa, _), (xb, _) = stin.strip(1), stinb.strip(0)
    wire(c, "m1", [(xa, ym), (xb, ym)])
    via(c, (0, ym), "m1", "m3")
    for net, part, k in (("in", stin, 0), ("inb", stinb, 1)):
        x, _ = part.strip(k)
        via(c, (x, ym), "m1", "m3")
        g.points[net] = (x, ym)

    # reset and reset_b, a free track between them
    pads = {"reset": stin.gate_pad("bottom"), "reset_b": stinb.gate_pad("bottom")}
    y_reset = min(y for _, y in pads.values()) - 0.6
    y_line = {"reset": y_reset, "reset_b": y_reset - 2 * PITCH}
    for net, (x, y) in pads.items():
        wire(c, "m1", [(x, y), (x, y_line[net])])
        via(c, (x, y_line[net]), "m1", "m2")
        g.points[net] = (x, y_line[net])
    steer = (stin.activ[0] - 0.9, y_line["reset_b"] - 0.9, stinb.activ[2] + 0.9, stin.activ[3] + 0.9)

    y_exit = steer[1] - 0.6
    wire(c, "m3", [(0, ym), (0, y_exit)])
    g.points["sink_drain"] = (0, y_exit)
    ring(c, *steer, "p")
    g.points["vss"] = (steer[0] + 0.2, steer[1] + 0.2)
    return g


# RESET SOURCE
# Msource and Mdiode as two units each in the order S D D S, common centroid,
# with a dummy at each end on vdd. Drains go down to inb and src_bias, sources
# to the ring, and the gates join on metal2 above.

def build_source():
    g = Group("reset_source")
    c = g.cell
    unit = DEV["Msource"].unit_params()
    assert DEV["Mdiode"].unit_params() == unit, "Msource and Mdiode units differ"
    assert DEV["Msource"].units == DEV["Mdiode"].units, "Msource and Mdiode differ in units"
    assert DEV["Msource"].units % 2 == 0, "Msource needs an even number of units"
    order = ["dummy"] + ["Msource", "Mdiode"] * (DEV["Msource"].units // 2)
    order += order[:0:-1] + ["dummy"]
    width = activ_width("Msource")
    units = [Part(c, "pmos", unit, i * (width + PMOS_GAP), 0, anchor="activ") for i in range(len(order))]
    y0, half = units[0].activ[1], len(order) // 2
    left_edge, right_edge = units[0].activ[0] - 0.9, units[-1].activ[2] + 0.9

    # gates on src_bias, dummies on vdd
    pads = [part.gate_pad("top") for part in units]
    gy = pads[0][1]
    for i in (0, len(order) - 1):
        part = units[i]
        for k in (0, 1):
            x, r = part.strip(k)
            wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, gy)], 0.16)
        edge = left_edge + 0.2 if i == 0 else right_edge - 0.2
        wire(c, "m1", [(edge, gy), (part.strip(0 if i else 1)[0], gy)])
    for x, y in pads[1:-1]:
        via(c, (x, y), "m1", "m2")
    x_bias = right_edge + 0.6
    wire(c, "m2", [(pads[1][0], gy), (x_bias, gy)])

    # drains down to inb and src_bias, sources to the ring
    # a free track between inb and src_bias keeps their coupling low
    track = {"inb": y0 - PITCH, "src_bias": y0 - 3 * PITCH}
    ring_box = (left_edge, track["src_bias"] - 0.9, right_edge, gy + 1.0)
    taps = {net: [] for net in track}
    for i, name in enumerate(order):
        if name == "dummy":
            continue
        source, drain = (0, 1) if i < half else (1, 0)
        x, r = units[i].strip(source)
        wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, ring_box[1] + 0.2)])
        net = "inb" if name == "Msource" else "src_bias"
        x, r = units[i].strip(drain)
        wire(c, "m1", [(x, (r[1] + r[3]) / 2), (x, track[net])])
        via(c, (x, track[net]), "m1", "m2")
        taps[net].append(x)
    g.points["inb"] = (left_edge + 0.2, track["inb"])
    wire(c, "m2", [g.points["inb"], (max(taps["inb"]), track["inb"])])
    wire(c, "m2", [(min(taps["src_bias"]), track["src_bias"]), (x_bias, track["src_bias"])])

    # diode connection and the drop to the bus
    y_exit = ring_box[1] - 0.6
    via(c, (x_bias, gy), "m2", "m3")
    via(c, (x_bias, track["src_bias"]), "m2", "m3")
    wire(c, "m3", [(x_bias, gy), (x_bias, y_exit)])
    g.points["src_bias"] = (x_bias, y_exit)

    ring(c, *ring_box, "n")
    g.points["vdd"] = (ring_box[2] - 0.2, ring_box[1] + 0.2)
    return g


# CHARGE PUMP
# Mup sits above and Mdown below the pump axis, with each steering pair mirrored
# about it. Tune is on the left towards Ctune and dump on the right. The steering
# switches and the output inverter sit in rings of their own.

def steering_pair(c, kind, tune, dump, y):
    """Tune and dump switches side by side about x = 0, their shared drains joined on metal1."""
    assert DEV[tune].unit_params() == DEV[dump].unit_params(), f"{tune} and {dump} differ"
    height, width = height_of(tune), activ_width(tune)
    left = Part(c, kind, DEV[tune].unit_params(), -PMOS_GAP / 2 - width, y, anchor="activ")
    right = Part(c, kind, DEV[dump].unit_params(), PMOS_GAP / 2, y, anchor="activ")
    middle = y + height / 2
    (xa, _), (xb, _) = left.strip(1), right.strip(0)
    wire(c, "m1", [(xa, middle), (xb, middle)])
    via(c, ((xa + xb) / 2, middle), "m1", "m2")
    return left, right, height, middle, (xa + xb) / 2


def build_pump():
    g = Group("autotune")
    c = g.cell

    # up steering pair
    up_tune, up_dump, h_up, y_up, x_up = steering_pair(c, "pmos", "Muptune", "Mupdump", 0)
    pad_ub = up_tune.gate_pad("bottom", 0.3)
    pad_u = up_dump.gate_pad("bottom", -0.3)
    up_ring = (up_tune.activ[0] - 0.9, pad_ub[1] - 1.0, up_dump.activ[2] + 0.9, h_up + 0.9)

    # down steering pair
    h_dn = height_of("Mdntune")
    dn_top = up_ring[1] - 0.7 - 0.4 - 0.95
    dn_tune, dn_dump, h_dn, y_dn, x_dn = steering_pair(c, "nmos", "Mdntune", "Mdndump", dn_top - h_dn)
    pad_db = dn_tune.gate_pad("top", 0.3)
    pad_d = dn_dump.gate_pad("top", -0.3)
    dn_ring = (min(dn_tune.activ[0], up_tune.activ[0]) - 0.9, dn_top - h_dn - 0.9,
               max(dn_dump.activ[2], up_dump.activ[2]) + 0.9, up_ring[1] - 0.7)

    # steering gates, tune and dump
    for upper, lower in ((pad_ub, pad_db), (pad_u, pad_d)):
        via(c, upper, "m1", "m2")
        via(c, lower, "m1", "m2")
        wire(c, "m2", [upper, lower])
    x_tune, _ = up_tune.strip(0)
    x_dump, _ = up_dump.strip(1)
    for x, (u, _), (d, _) in ((x_tune, up_tune.strip(0), dn_tune.strip(0)), (x_dump, up_dump.strip(1), dn_dump.strip(1))):
        via(c, (u, y_up), "m1", "m3")
        via(c, (d, y_dn), "m1", "m3")
        wire(c, "m3", [(u, y_up), (d, y_dn)])

    # up source
    w_mup = activ_width("Mup")
    mup_y = up_ring[3] + 1.1 + 0.4 + 0.5
    mup = Part(c, "pmos", DEV["Mup"].unit_params(), -w_mup / 2, mup_y, anchor="activ")
    xs, rs = mup.strip(0)
    xd, rd = mup.strip(1)
    mup_pad = mup.gate_pad("top")
    mup_ring = (mup.activ[0] - 0.9, mup_y - 0.9, mup.activ[2] + 0.9, mup_pad[1] + 1.0)
    wire(c, "m1", [(xs, (rs[1] + rs[3]) / 2), (mup_ring[0] + 0.2, (rs[1] + rs[3]) / 2)])
    via(c, (xd, rd[1] + 0.3), "m1", "m2")
    wire(c, "m2", [(xd, rd[1] + 0.3), (xd, h_up + 0.45), (x_up, h_up + 0.45), (x_up, y_up)])

    # down source, its enable on the source side
    w_mdn = activ_width("Mdown")
    h_mdn = height_of("Mdown")
    mdn_top = dn_ring[1] - 0.6 - 0.4 - 0.9
    mdn = Part(c, "nmos", DEV["Mdown"].unit_params(), -w_mdn / 2, mdn_top - h_mdn, anchor="activ")
    mdn_en = Part(c, "nmos", DEV["Mdownen"].unit_params(), mdn.activ[0] - 0.6 - activ_width("Mdownen"),
                  mdn_top - height_of("Mdownen"), anchor="activ")
    xs, rs = mdn.strip(0)
    xd, rd = mdn.strip(1)
    y_link = (rs[1] + rs[3]) / 2
    wire(c, "m1", [(xs, y_link), (mdn_en.strip(1)[0], y_link)])
    mdn_pad = mdn.gate_pad("bottom")
    en_pad = mdn_en.gate_pad("bottom", 0.3)
    mdn_ring = (mdn_en.activ[0] - 0.9, min(mdn_pad[1], en_pad[1]) - 1.0, mdn.activ[2] + 0.9, dn_ring[1] - 0.6)
    wire(c, "m1", [(mdn_en.strip(0)[0], y_link), (mdn_ring[0] + 0.2, y_link)])
    via(c, (xd, rd[3] - 0.3), "m1", "m2")
    wire(c, "m2", [(x_dn, y_dn), (x_dn, mdn_top + 0.45), (xd, mdn_top + 0.45), (xd, rd[3] - 0.3)])

    # output inverter
    x_inv = max(up_ring[2], dn_ring[2]) + 0.24 + 0.62 + 0.24 + 0.4 + 0.9
    invp = Part(c, "pmos", DEV["Minvp"].unit_params(), x_inv, 0, anchor="activ")
    invn = Part(c, "nmos", DEV["Minvn"].unit_params(), x_inv, dn_top - height_of("Minvn"), anchor="activ")
    pad_p = invp.gate_pad("bottom", 0.3)
    pad_n = invn.gate_pad("top", 0.3)
    for pad in (pad_p, pad_n):
        via(c, pad, "m1", "m2")
    wire(c, "m2", [pad_p, pad_n])
    (xo, ro), (xon, ron) = invp.strip(0), invn.strip(0)
    via(c, (xo, (ro[1] + ro[3]) / 2), "m1", "m3")
    via(c, (xon, (ron[1] + ron[3]) / 2), "m1", "m3")
    wire(c, "m3", [(xo, (ro[1] + ro[3]) / 2), (xon, (ron[1] + ron[3]) / 2)])
    invp_ring = (invp.activ[0] - 0.9, pad_p[1] - 1.0, invp.activ[2] + 0.9, up_ring[3])
    invn_ring = (invn.activ[0] - 0.9, dn_ring[1], invn.activ[2] + 0.9, pad_n[1] + 1.0)
    for part, edge in ((invp, invp_ring[2] - 0.2), (invn, invn_ring[2] - 0.2)):
        x, r = part.strip(1)
        wire(c, "m1", [(x, (r[1] + r[3]) / 2), (edge, (r[1] + r[3]) / 2)])
    y_outb = (up_ring[1] + dn_ring[3]) / 2 + 0.35
    y_out = y_outb - 0.7
    via(c, (xo, y_outb), "m3", "m4")
    via(c, (pad_ub[0], y_outb), "m2", "m4")
    wire(c, "m4", [(pad_ub[0], y_outb), (xo, y_outb)])
    x_out_port = invn_ring[2] + 0.6
    via(c, (pad_p[0], y_out), "m2", "m4")
    via(c, (pad_u[0], y_out), "m2", "m4")
    wire(c, "m4", [(pad_u[0], y_out), (x_out_port, y_out)])
    g.points["out"] = (x_out_port, y_out)

    # tune capacitor
    cap_cell = layout.create_cell("cmim", "SG13_dev", DEV["Ctune"].unit_params())
    width = cap_cell.dbbox().width()
    columns = [min(mup_ring[0], mdn_ring[0]) - 0.6 - PITCH * k for k in range(5)]
    cap_right = columns[-1] - 0.6 - 1.6
    y_top = max(mup_ring[3], pad_ub[1]) + 0.6
    cap = Part(c, "cmim", DEV["Ctune"].unit_params(), cap_right - width, y_top - 0.6 - cap_cell.dbbox().height())
    plate, top_plate = cap.plate, cap.top_plate
    x_island = plate[2] + 0.52
    y_island = (top_plate[1] + top_plate[3]) / 2
    box(c, "tm1", top_plate[2] - 0.1, y_island - 0.82, x_island + 0.73, y_island + 0.82)
    box(c, "topvia1", x_island - 0.21, y_island - 0.21, x_island + 0.21, y_island + 0.21)
    box(c, "m5", x_island - 0.31, y_island - 0.31, x_island + 0.31, y_island + 0.31)
    via(c, (x_island, y_island), "m4", "m5")
    via(c, (x_tune, y_island), "m3", "m4")
    wire(c, "m4", [(x_island, y_island), (x_tune, y_island)])

    # exits
    y_bottom = min(mdn_ring[1], cap.box.bottom) - 0.6
    wire(c, "m3", [(x_tune, y_up), (x_tune, y_top)])
    g.points["tune"] = (x_tune, y_top)
    via(c, mup_pad, "m1", "m3")
    wire(c, "m3", [mup_pad, (mup_pad[0], y_top)])
    g.points["cp_pbias"] = (mup_pad[0], y_top)
    via(c, mdn_pad, "m1", "m3")
    wire(c, "m3", [mdn_pad, (mdn_pad[0], y_bottom)])
    g.points["cp_nbias"] = (mdn_pad[0], y_bottom)
    wire(c, "m3", [(x_dump, y_dn), (x_dump, y_bottom - 1.0)])
    g.points["dump"] = (x_dump, y_bottom - 1.0)

    for k, (net, ring_box) in enumerate((("vdd_mup", mup_ring), ("vdd_up", up_ring),
                                          ("vss_dn", dn_ring), ("vss_mdown", mdn_ring))):
        x, y = ring_box[0] + 0.2, ring_box[1] + 0.2
        via(c, (x, y), "m1", "m2")
        via(c, (columns[k], y), "m2", "m3")
        wire(c, "m2", [(x, y), (columns[k], y)])
        wire(c, "m3", [(columns[k], y), (columns[k], y_top)])
        g.points[net] = (columns[k], y_top)
    for k, (net, ring_box) in enumerate((("vdd_invp", invp_ring), ("vss_invn", invn_ring))):
        x = invn_ring[2] + 1.2 + PITCH * k
        y = ring_box[1] + 0.2
        via(c, (ring_box[2] - 0.2, y), "m1", "m2")
        via(c, (x, y), "m2", "m3")
        wire(c, "m2", [(ring_box[2] - 0.2, y), (x, y)])
        wire(c, "m3", [(x, y), (x, y_top)])
        g.points[net] = (x, y_top)
    x_plate = plate[0] + 1.0
    via(c, (x_plate, plate[3] - 0.4), "m3", "m5")
    wire(c, "m3", [(x_plate, plate[3] - 0.4), (x_plate, y_top)])
    g.points["vss_ctune"] = (x_plate, y_top)
    via(c, en_pad, "m1", "m2")
    via(c, (columns[4], en_pad[1]), "m2", "m3")
    wire(c, "m2", [en_pad, (columns[4], en_pad[1])])
    wire(c, "m3", [(columns[4], en_pad[1]), (columns[4], y_top)])
    g.points["en"] = (columns[4], y_top)

    ring(c, *up_ring, "n")
    ring(c, *dn_ring, "p")
    ring(c, *mup_ring, "n")
    ring(c, *mdn_ring, "p")
    ring(c, *invp_ring, "n")
    ring(c, *invn_ring, "p")
    return g


# PLACEMENT
# The steering pair sits under the array on its axis. The source hangs on inb at
# the right, and in carries a stub of the same length at the left, so in and inb
# see the same trunk. The sink sits beyond the stub.

array = build_array()
array.place(0, 0)
axis = (array.at("in_tap")[0] + array.at("inb_tap")[0]) / 2
steer = build_steer((array.at("inb_tap")[0] - array.at("in_tap")[0]) / 2)
sink = build_sink()
source = build_source()
steer.place(0, 0)
sink.place(0, 0)
source.place(0, 0)
steer_box = steer.cell.dbbox()
steer.place(axis + steer_box.left, array.box().bottom - 0.6 - steer_box.height())


def mirror(x):
    return 2 * axis - x


x, y = array.at("inb")
px, py = source.at("inb")
b = source.box()
source.place(x + 1.0, y - (py - b.bottom))
sink.place(mirror(source.box().left) - 1.0 - sink.cell.dbbox().width(), array.box().bottom)

# BUSES
# A bus region between the upper groups and the pump carries the shared nets.
# Drops from above and risers from the pump end on separate lines, joined at
# the ends, so the two can never meet on metal3. The quiet and the switching
# supply returns run apart and meet only at the vdd and vss ports.

SHARED = ["tune", "vss_switch", "vdd", "vss"]
PUMP_SHARED = ["tune", "vdd_switch", "vss_switch", "vdd", "vss"]
BUSES = [("sink_drain", "m4"), ("en", "m4"), ("src_bias", "m4")] + [(net, "m2") for net in SHARED] + \
        [(net + "_pump", "m2") for net in PUMP_SHARED] + [("en_pump", "m2")]

# sink_drain moves on every reset, so a free track separates it from en
bus_top = min(group.box().bottom for group in (sink, array, source, steer)) - 0.6
bus_y = {net: bus_top - PITCH * (k + 1 if k else 0) for k, (net, _) in enumerate(BUSES)}
bus_layer = dict(BUSES)
bus_bottom = bus_y[BUSES[-1][0]]

pump = build_pump()
pump.place(array.box().center().x - pump.cell.dbbox().width() / 2, bus_bottom - 0.6 - pump.cell.dbbox().height())

DROPS = [
    ("en", array, "en"), ("en", sink, "en"), ("en_pump", pump, "en"),
    ("src_bias", sink, "src_bias"), ("src_bias", source, "src_bias"),
    ("sink_drain", sink, "sink_drain"), ("sink_drain", steer, "sink_drain"),
    ("tune", sink, "tune"), ("tune_pump", pump, "tune"),
    ("vdd_switch_pump", pump, "vdd_up"), ("vdd_switch_pump", pump, "vdd_invp"),
    ("vss_switch", steer, "vss"),
    ("vss_switch_pump", pump, "vss_dn"), ("vss_switch_pump", pump, "vss_invn"),
    ("vdd", sink, "vdd"), ("vdd", source, "vdd"), ("vdd_pump", pump, "vdd_mup"),
    ("vss", array, "vss"), ("vss", sink, "vss"), ("vss_pump", pump, "vss_mdown"), ("vss_pump", pump, "vss_ctune"),
]
RING_POINTS = {(sink, "vss"), (steer, "vss"), (array, "vss"), (source, "vdd")}

# The array's en drops beyond the steering pair, because a straight drop would
# run beside the inb riser and load inb alone.
x, y = array.at("en")
x_en = steer.box().right + 0.6
wire(top, "m3", [(x, y), (x_en, y)])
array.points["en"] = (x_en - array.offset.x, y - array.offset.y)

reach = {net: [] for net in bus_y}
for net, group, point in DROPS:
    x, y = group.at(point)
    if (group, point) in RING_POINTS:
        via(top, (x, y), "m1", "m3")
    wire(top, "m3", [(x, y), (x, bus_y[net])])
    lower = "m2" if bus_layer[net] == "m2" else "m3"
    upper = "m3" if bus_layer[net] == "m2" else "m4"
    via(top, (x, bus_y[net]), lower, upper)
    reach[net].append(x)

core = pump.box() + array.box() + sink.box() + source.box() + steer.box()
x_left, x_right = core.left - 1.6, core.right + 1.6
reach["src_bias"].append(x_right)
for net in ("reset", "reset_b"):
    wire(top, "m2", [(x_left, steer.at(net)[1]), steer.at(net)])

# joins at the ends
x_join = {"en": x_left + 0.6, "tune": x_left + 1.2}
for net in ("tune", "en"):
    for branch in (net, net + "_pump"):
        reach[branch].append(x_join[net])
        via(top, (x_join[net], bus_y[branch]), *(("m2", "m3") if bus_layer[branch] == "m2" else ("m3", "m4")))
    wire(top, "m3", [(x_join[net], bus_y[net]), (x_join[net], bus_y[net + "_pump"])])
x_star = {"vdd": x_right - 1.2, "vss": x_right - 0.6}
for net in ("vdd", "vss"):
    branches = [b for b in (net, net + "_switch", net + "_pump", net + "_switch_pump") if b in bus_y]
    for branch in branches:
        reach[branch].append(x_star[net])
        via(top, (x_star[net], bus_y[branch]), "m2", "m3")
    wire(top, "m3", [(x_star[net], max(bus_y[b] for b in branches)), (x_star[net], bus_y["vss_pump"])])
for net, xs in reach.items():
    wire(top, bus_layer[net], [(min(xs), bus_y[net]), (max(xs), bus_y[net])])

# in and inb trunks, grounded metal2 either side
trunk_end = {"inb": source.at("inb")[0], "in": mirror(source.at("inb")[0])}
shield_end = {"inb": source.box().left - 0.3, "in": mirror(source.box().left - 0.3)}
for net in ("in", "inb"):
    start = array.at(net)
    wire(top, "m2", [start, (trunk_end[net], start[1])])
    side = 1 if net == "in" else -1
    x_ring = array.ring[0] + array.offset.x if net == "in" else array.ring[2] + array.offset.x
    x_via = x_ring - side * 0.45
    for dy in (PITCH, -PITCH):
        y = start[1] + dy
        wire(top, "m1", [(x_ring + side * 0.2, y), (x_via, y)])
        via(top, (x_via, y), "m1", "m2")
        wire(top, "m2", [(x_via, y), (shield_end[net], y)])

# steering drains up to the taps
for net in ("in", "inb"):
    x, y = steer.at(net)
    y_tap = array.at(net + "_tap")[1]
    wire(top, "m3", [(x, y), (x, y_tap)])
    via(top, (x, y_tap), "m2", "m3")


# PORT LABELS

LABELLED = []


def label(name, point, metal):
    LABELLED.append(name)
    x, y = point
    layer, _ = LAYERS[metal]
    top.shapes(layout.layer(layer, 2)).insert(pya.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
    top.shapes(layout.layer(layer, 25)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


label("in", ((array.at("in")[0] + trunk_end["in"]) / 2, array.at("in")[1]), "m2")
label("inb", ((array.at("inb")[0] + trunk_end["inb"]) / 2, array.at("inb")[1]), "m2")
for name in ("vcm", "cm_sense", "nbias"):
    label(name, array.at(name), "m3")
label("en", (x_join["en"], (bus_y["en"] + bus_y["en_pump"]) / 2), "m3")
label("src_bias", (x_right, bus_y["src_bias"]), "m4")
label("reset", (x_left, steer.at("reset")[1]), "m2")
label("reset_b", (x_left, steer.at("reset_b")[1]), "m2")
label("tune", (x_join["tune"], (bus_y["tune"] + bus_y["tune_pump"]) / 2), "m3")
label("vdd", (x_star["vdd"], bus_y["vdd"]), "m3")
label("vss", (x_star["vss"], bus_y["vss_pump"]), "m3")
label("out", pump.at("out"), "m4")
for name in ("dump", "cp_nbias", "cp_pbias"):
    label(name, pump.at(name), "m3")

assert sorted(LABELLED) == sorted(PORTS), "every port is labelled once"
assert DEV.drawn == set(DEV), f"not drawn: {sorted(set(DEV) - DEV.drawn)}"

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
