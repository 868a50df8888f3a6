import os
import pya

# device sizes, kept equal to the schematic's
SIZES = {
    "nand_p": "1u",          # XP1, XP2
    "nand_n": "2u",          # XN1, XN2
    "inv_p": "0.6u",         # tda_core_inv XP
    "inv_n": "0.3u",         # tda_core_inv XN
    "gate_n": "0.3u",        # unit XN
    "gate_p": "0.6u",        # unit XP
    "bleed": "0.15u",        # unit XB
    "length": "0.13u",
    "mim_light": "1.92u",    # tda_core_unit_light XC
    "mim_heavy": "1.15u",    # tda_core_unit_heavy XC, XCA2, XCB1
    "mim_fixed": "9.8u",     # XCA1, XCB2
}

OUT = "build/layout/tda_core.gds"

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tda_core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
label_index = {name: layout.layer(*spec) for name, spec in LABELS.items()}


def um(value):
    return int(round(value * 1000))


class Frame:
    """tile-local coordinates, optionally mirrored in x about the local origin"""

    def __init__(self, x, y, mirror=False):
        self.x, self.y, self.sign = x, y, -1 if mirror else 1

    def point(self, u, v):
        return self.x + self.sign * u, self.y + v


WORLD = Frame(0, 0)
frame = WORLD


def box(layer, u1, v1, u2, v2):
    x1, y1 = frame.point(u1, v1)
    x2, y2 = frame.point(u2, v2)
    top.shapes(index[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(layer, text, u, v):
    x, y = frame.point(u, v)
    top.shapes(label_index[layer]).insert(pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))


def place(name, params, u, v, width):
    """place a PCell whose own extent in x is 0 to width"""
    cell = layout.create_cell(name, "SG13_dev", params)
    if frame.sign > 0:
        trans = pya.Trans(pya.Trans.R0, um(frame.x + u), um(frame.y + v))
    else:
        trans = pya.Trans(pya.Trans.M90, um(frame.x - u), um(frame.y + v))
    top.insert(pya.CellInstArray(cell.cell_index(), trans))


def nmos(width, u, v):
    span = 0.87 if width == SIZES["bleed"] else 0.81
    place("nmos", {"w": width, "l": SIZES["length"], "ng": "1"}, u, v, span)


def pmos(width, u, v):
    place("pmos", {"w": width, "l": SIZES["length"], "ng": "1"}, u, v, 0.81)


def mim(size, u, v):
    place("cmim", {"w": size, "l": size}, u, v, float(size.rstrip("u")))


# vias
PAD = 0.19


def via(level, x, y, half=0.19, narrow=()):
    """one via between metal level and level + 1; half sizes Metal4's pad, narrow metals get line-width pads"""
    h = PAD / 2
    cut = {1: "v1", 2: "v2", 3: "v3", 4: "v4"}[level]
    box(cut, x - h, y - h, x + h, y + h)
    for metal in (level, level + 1):
        if metal in narrow:
            ex, ey = (0.36, 0.1) if metal == 3 else (0.1, 0.145)
        else:
            ex = ey = {1: 0.15, 4: half}.get(metal, 0.19)
        box(f"m{metal}", x - ex, y - ey, x + ex, y + ey)


def stack(x, y, low, high, half=0.19, narrow=()):
    for level in range(low, high):
        via(level, x, y, half, narrow)


def contact(x, y):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box("m1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def ntap(x, y):
    box("activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    contact(x, y)


def ptap(x, y):
    box("activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    box("psd", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    contact(x, y)


# geometry of the bank array
TILE = 3.3           # column pitch, set by TopMetal1 width and space
STRIP = 10.2         # two unit rows sharing one bus
MIM_FROM_BUS = 2.62  # strip centre to the nearer mim edge
ISLAND = 1.5         # strip centre to the plate's TopVia1
XC = 2.48            # device column and mim centre inside a tile
LINES = {"en_a": 0.23, "enn_a": 0.64, "en_b": 1.05, "enn_b": 1.46}  # column lines on Metal4
BUS_Y = 1.15
VDD_Y = 3.0
VSS_Y = -1.2
TAP_X = 1.15

holes = []


def unit_mim(size, sign, live):
    """bank mim above (sign 1) or below (sign -1) the strip centre; a dummy has its plate on the ground plane"""
    width = float(size.rstrip("u"))
    y0 = MIM_FROM_BUS if sign > 0 else -MIM_FROM_BUS - width
    mim(size, XC - width / 2, y0)
    via_y = y0 + width / 2
    island = sign * ISLAND
    box("tm1", XC - 0.82, island - sign * 0.63, XC + 0.82, via_y + sign * 0.63)
    box("tv1", XC - 0.21, island - 0.21, XC + 0.21, island + 0.21)
    if live:
        box("m5", XC - 0.31, island - 0.31, XC + 0.31, island + 0.31)
        x1, y1 = frame.point(XC - 0.52, island - 0.52)
        x2, y2 = frame.point(XC + 0.52, island + 0.52)
        holes.append((min(x1, x2), y1, max(x1, x2), y2))
        via(4, XC, island)


def tile(size, latch, units):
    """two bank units on one node; units is (upper, lower), each True for a live unit or False for a dummy"""
    upper, lower = units
    unit_mim(size, 1, upper)
    unit_mim(size, -1, lower)
    if not (upper or lower):
        return

    # transmission gates share the node diffusion, bleeders share ground
    if upper:
        nmos(SIZES["gate_n"], XC - 0.66, -0.15)
        pmos(SIZES["gate_p"], XC - 0.66, 0.85)
        nmos(SIZES["bleed"], XC - 0.72, -1.35)
    if lower:
        nmos(SIZES["gate_n"], XC - 0.15, -0.15)
        pmos(SIZES["gate_p"], XC - 0.15, 0.85)
        nmos(SIZES["bleed"], XC - 0.15, -1.35)

    # gate bars
    box("poly", XC - 0.32, 1.6, XC + 0.32, 2.05)
    box("poly", XC - 0.32, -0.75, XC + 0.32, -0.3)
    box("poly", XC - 0.35, -1.95, XC + 0.35, -1.42)
    for gate_y in (1.9, -0.6, -1.75):
        contact(XC, gate_y)
    box("m1", XC - 0.15, -2.25, XC + 0.15, -1.75)
    for gate_y in (1.9, -0.6, -2.1):
        via(1, XC, gate_y)

    # node to the bus on Metal2, clear of the plate columns on Metal1
    box("m1", XC - 0.11, -0.15, XC + 0.11, 0.15)
    box("m1", XC - 0.11, 1.0, XC + 0.11, 1.3)
    via(1, XC, 0.0, narrow=(2,))
    via(1, XC, BUS_Y, narrow=(2,))
    box("m2", XC - 0.1, -0.145, XC + 0.1, BUS_Y + 0.145)
    via(2, XC, BUS_Y, narrow=(2,))

    # plates up to their islands
    if upper:
        px = XC - 0.54
        box("m1", px - 0.11, -1.35, px + 0.11, 2.6)
        stack(px, 2.5, 1, 4, 0.17)
        box("m4", px - 0.17, 2.33, XC + 0.19, 2.67)
        box("m4", XC - 0.19, 1.31, XC + 0.19, 2.67)
    if lower:
        px = XC + 0.54
        box("m1", px - 0.11, -1.35, px + 0.11, 1.45)
        stack(px, -0.05, 1, 4, 0.17)
        box("m4", XC - 0.19, -0.22, px + 0.17, 0.12)
        box("m4", XC - 0.19, -1.69, XC + 0.19, 0.12)

    # bleeder ground and well taps
    box("m1", XC - 0.11, VSS_Y - 0.16, XC + 0.11, VSS_Y + 0.16)
    via(1, XC, VSS_Y)
    ntap(TAP_X, 1.15)
    box("m1", TAP_X - 0.08, 1.15, TAP_X + 0.08, VDD_Y)
    via(1, TAP_X, VDD_Y)
    ptap(TAP_X, VSS_Y)
    via(1, TAP_X, VSS_Y)

    # enables to the column lines
    for gate_y, net in ((1.9, "enn_" + latch), (-0.6, "en_" + latch), (-2.1, "enn_" + latch)):
        target = LINES[net]
        box("m2", target - 0.1, gate_y - 0.1, XC + 0.1, gate_y + 0.1)
        stack(target, gate_y, 2, 4, half=0.1, narrow=(2, 3))


def inverter(u, v):
    """enable inverter; returns its input and output pins"""
    nmos(SIZES["inv_n"], u, v)
    pmos(SIZES["inv_p"], u, v + 1.0)
    box("poly", u + 0.34, v + 0.3, u + 0.47, v + 1.0)
    box("poly", u + 0.04, v + 0.5, u + 0.47, v + 0.8)
    box("cont", u + 0.15, v + 0.57, u + 0.31, v + 0.73)
    box("m1", u + 0.08, v + 0.5, u + 0.38, v + 0.8)
    box("m1", u + 0.58, v, u + 0.74, v + 1.6)
    box("m1", u + 0.58, v + 1.2, u + 1.1, v + 1.5)
    box("m1", u + 0.07, v - 0.6, u + 0.23, v + 0.3)
    box("m1", u + 0.07, v + 1.0, u + 0.23, v + 2.4)
    via(1, u + 0.23, v + 0.65)
    via(1, u + 0.95, v + 1.35)
    box("nwell", u - 0.31, v + 0.69, u + 2.29, v + 2.82)
    ntap(u + 1.5, v + 2.4)
    ptap(u + 1.5, v - 0.6)
    return (u + 0.23, v + 0.65), (u + 0.95, v + 1.35)


def nand(u, v, flip=False):
    """latch gate, output on a Metal2 column at u + 1.17; flip puts the nmos on top"""
    q = -1 if flip else 1

    def yb(q1, q2):
        return v + q * q1, v + q * q2

    def rect(layer, p1, q1, p2, q2):
        a, b = yb(q1, q2)
        box(layer, u + p1, a, u + p2, b)

    for p0 in (0.0, 0.51):
        y0 = v if not flip else v - 2.0
        nmos(SIZES["nand_n"], u + p0, y0)
    for p0 in (0.0, 0.51):
        y0 = v + 2.7 if not flip else v - 3.7
        pmos(SIZES["nand_p"], u + p0, y0)
    for p0 in (0.34, 0.85):
        rect("poly", p0, 2.0, p0 + 0.13, 2.7)
    rect("poly", 0.17, 2.2, 0.47, 2.5)
    rect("poly", 0.85, 2.2, 1.15, 2.5)
    for pc in (0.32, 1.0):
        a, b = yb(2.27, 2.43)
        box("cont", u + pc - 0.08, a, u + pc + 0.08, b)
    rect("m1", 0.17, 2.2, 0.47, 2.5)
    rect("m1", 0.85, 2.2, 1.15, 2.5)

    # output on Metal2, both stacks
    a, b = yb(0.6, 0.6)
    via(1, u + 1.17, a)
    a, b = yb(3.2, 3.2)
    via(1, u + 0.66, a)
    rect("m2", 1.07, 0.6, 1.27, 3.9)
    rect("m2", 0.56, 3.1, 1.27, 3.3)

    # rails and taps
    rect("m1", 0.07, -0.75, 0.23, 0.0)
    rect("m1", 0.07, 3.7, 0.23, 4.65)
    rect("m1", 1.09, 3.7, 1.25, 4.65)
    rect("m1", -0.2, -0.75, 1.6, -0.45)
    rect("m1", -0.2, 4.35, 1.6, 4.65)
    rect("nwell", -0.31, 2.39, 1.63, 4.95)
    a, _ = yb(4.5, 4.5)
    ntap(u + 0.66, a)
    a, _ = yb(-0.6, -0.6)
    ptap(u + 0.66, a)


def strip_rails(x1, x2):
    box("m2", x1, VDD_Y - 0.1, x2, VDD_Y + 0.1)
    box("m2", x1, VSS_Y - 0.16, x2, VSS_Y + 0.16)
    box("nwell", x1, 0.54, x2, 1.76)


# floorplan
BITS = [4, 3, 4, 2, 4, 3, 4, 1, 0]                   # column bit, outer column first
FIRST = [(b, b) for b in BITS[:7]] + [(1, None), (0, None)]
SECOND = [(b, b) for b in BITS[:7]] + [(1, None), (None, None)]
GAP = 6.0
AXIS_X = 9 * TILE + GAP / 2
REACH = 2.0                                          # connector offset from the axis
AXIS_STRIP = 13.0
P1 = AXIS_STRIP / 2 + STRIP / 2
CENTRES = {"p0": P1 + STRIP, "p1": P1, "p2": -P1, "p3": -P1 - STRIP}
TOP_ROW = P1 + 2 * STRIP
BOTTOM_ROW = -P1 - 2 * STRIP
# strip: (left node, left latch, pattern, right node, right latch, mim)
STRIPS = {
    "p0": ("QA1", "a", FIRST, "QB2", "b", SIZES["mim_heavy"]),
    "p1": ("QB2", "b", SECOND, "QA1", "a", SIZES["mim_heavy"]),
    "p2": ("QA2", "a", FIRST, "QB1", "b", SIZES["mim_light"]),
    "p3": ("QB1", "b", SECOND, "QA2", "a", SIZES["mim_light"]),
}
TRUNK_VDD = -TILE - 1.6
TRUNK_VSS = -TILE - 0.8
BAND_TOP = BOTTOM_ROW - STRIP / 2 - 0.6
TRACKS = [f"SETA{k}" for k in range(5)] + [f"SETAN{k}" for k in range(5)] + \
         [f"SETB{k}" for k in range(5)] + [f"SETBN{k}" for k in range(5)]
track_y = {name: BAND_TOP - 0.5 * i for i, name in enumerate(TRACKS)}
INVERTER_Y = BAND_TOP - 0.5 * len(TRACKS) - 1.6


def half_frame(k, centre, right):
    if right:
        return Frame(2 * AXIS_X - k * TILE, centre, mirror=True)
    return Frame(k * TILE, centre)


def column_net(k, right, name):
    bit = BITS[k]
    latch, polarity = name.split("_")[1], name.split("_")[0]
    return f"SET{latch.upper()}{'N' if polarity == 'enn' else ''}{bit}"


def draw():
    global frame

    # bank strips
    for key, (left_node, left_latch, pattern, right_node, right_latch, size) in STRIPS.items():
        centre = CENTRES[key]
        for right, latch in ((False, left_latch), (True, right_latch)):
            for k, (upper, lower) in enumerate(pattern):
                frame = half_frame(k, centre, right)
                tile(size, latch, (upper is not None, lower is not None))
            frame = half_frame(-1, centre, right)
            tile(size, latch, (False, False))
            frame = Frame(AXIS_X, centre, mirror=right)
            strip_rails(-AXIS_X - TILE, -(AXIS_X - 9 * TILE))
    for centre, size in ((TOP_ROW, SIZES["mim_heavy"]), (BOTTOM_ROW, SIZES["mim_light"])):
        for right in (False, True):
            for k in range(-1, 9):
                frame = half_frame(k, centre, right)
                tile(size, "a", (False, False))

    # node buses and the connectors that cross the centre gap
    frame = WORLD
    bus_start = XC - 0.19
    bus_end = 8 * TILE + XC + 0.6
    for key, centre in CENTRES.items():
        y = centre + BUS_Y
        crossing = key in ("p1", "p3")
        for right in (False, True):
            frame = Frame(AXIS_X, 0, mirror=right)
            start = -AXIS_X + bus_start
            if not crossing:
                box("m3", start, y - 0.12, -REACH + 0.19, y + 0.12)
                via(2, -REACH, y)
            elif not right:
                box("m3", start, y - 0.12, -AXIS_X + bus_end + 0.19, y + 0.12)
            else:
                box("m3", start, y - 0.12, REACH + 0.19, y + 0.12)
                via(2, REACH, y)
        frame = Frame(AXIS_X, 0)
        if crossing:
            # the right-hand node comes over on Metal3, the left-hand one over it on Metal4
            rise = y + 0.9
            stack(REACH, rise, 2, 4)
            box("m4", -AXIS_X + bus_end - 0.19, rise - 0.19, REACH + 0.19, rise + 0.19)
            box("m4", -AXIS_X + bus_end - 0.19, y - 0.19, -AXIS_X + bus_end + 0.19, rise + 0.19)
            via(3, -AXIS_X + bus_end, y)

    frame = Frame(AXIS_X, 0)
    heavy_top = CENTRES["p0"] + BUS_Y
    light_bottom = CENTRES["p3"] + BUS_Y
    for right in (False, True):
        frame = Frame(AXIS_X, 0, mirror=right)
        box("m2", -REACH - 0.1, 3.8, -REACH + 0.1, heavy_top + 0.19)
        box("m2", -REACH - 0.1, light_bottom - 0.19, -REACH + 0.1, -3.8)

    # latches, mirror images about the axis
    left_nand = -REACH - 1.17
    for right in (False, True):
        frame = Frame(AXIS_X, 0, mirror=right)
        nand(left_nand, 0.6)
        nand(left_nand, -0.6, flip=True)

        # cross coupling
        box("m1", left_nand + 0.85, 2.8, left_nand + 1.95, 3.1)
        via(1, left_nand + 1.8, 2.95)
        box("m2", left_nand + 1.7, -1.5, left_nand + 1.9, 2.95)
        box("m2", -REACH - 0.1, -1.5, left_nand + 1.9, -1.3)
        box("m1", left_nand + 0.85, -3.1, left_nand + 2.45, -2.8)
        stack(left_nand + 2.3, -2.95, 1, 3)
        box("m3", left_nand + 2.2, -2.95, left_nand + 2.4, 1.5)
        box("m3", -REACH - 0.19, 1.31, left_nand + 2.4, 1.69)
        via(2, -REACH, 1.5)

        # edge inputs leave on the outer side
        box("m1", left_nand - 1.45, 2.8, left_nand + 0.47, 3.1)
        box("m1", left_nand - 1.45, -3.1, left_nand + 0.47, -2.8)

        # latch supplies
        box("m1", -AXIS_X + TRUNK_VDD, 5.1 - 0.15, left_nand + 1.6, 5.1 + 0.15)
        box("m1", -AXIS_X + TRUNK_VDD, -5.1 - 0.15, left_nand + 1.6, -5.1 + 0.15)
        stack(-AXIS_X + TRUNK_VDD, 5.1, 1, 4)
        stack(-AXIS_X + TRUNK_VDD, -5.1, 1, 4)
        stack(left_nand + 0.66, 0.0, 1, 5)

    # edge input routes: A from the upper left gate to the lower right, B the other way
    frame = Frame(AXIS_X, 0)
    a_x, b_x = left_nand - 0.65, left_nand - 1.1
    via(1, a_x, 2.95, narrow=(2,))
    box("m2", a_x - 0.1, -0.9, a_x + 0.1, 2.95)
    stack(a_x, -0.9, 2, 4, narrow=(2,))
    via(1, b_x, -2.95, narrow=(2,))
    box("m2", b_x - 0.1, -2.95, b_x + 0.1, 0.9)
    stack(b_x, 0.9, 2, 4, narrow=(2,))
    box("m4", a_x - 0.19, -1.09, -a_x + 0.19, -0.71)
    box("m4", b_x - 0.19, 0.71, -b_x + 0.19, 1.09)
    via(1, -a_x, -2.95, narrow=(2,))
    box("m2", -a_x - 0.1, -2.95, -a_x + 0.1, -0.9)
    stack(-a_x, -0.9, 2, 4, narrow=(2,))
    via(1, -b_x, 2.95, narrow=(2,))
    box("m2", -b_x - 0.1, 0.9, -b_x + 0.1, 2.95)
    stack(-b_x, 0.9, 2, 4, narrow=(2,))
    label("m4", "A", 0, -0.9)
    label("m4", "B", 0, 0.9)

    # fixed loads
    for right in (False, True):
        frame = Frame(AXIS_X, 0, mirror=right)
        heavy = float(SIZES["mim_fixed"].rstrip("u"))
        island_x = -7.1
        right_edge = island_x - 1.12
        mim(SIZES["mim_fixed"], right_edge - heavy, -heavy / 2)
        box("tm1", right_edge - 0.8, 2.18, island_x + 0.63, 3.82)
        plate_island(island_x, 3.0)
        stack(island_x, 3.0, 3, 4)
        box("m3", island_x - 0.19, 2.9, -REACH + 0.1, 3.1)
        via(2, -REACH, 3.0)

        light = float(SIZES["mim_heavy"].rstrip("u"))
        small_x = -4.025
        mim(SIZES["mim_heavy"], small_x - light / 2, -5.6)
        box("tm1", small_x - 0.82, -5.655, small_x + 0.82, -2.7)
        plate_island(small_x, -3.33)
        stack(small_x, -3.33, 3, 4)
        box("m3", small_x - 0.19, -3.52, small_x + 0.19, -2.9)
        box("m3", small_x - 0.1, -3.1, -REACH + 0.1, -2.9)
        via(2, -REACH, -3.0)

    frame = Frame(AXIS_X, 0)
    label("m2", "QA1", -REACH, 5.5)
    label("m2", "QA2", -REACH, -5.5)
    label("m2", "QB2", REACH, 5.5)
    label("m2", "QB1", REACH, -5.5)

    # enable lines, band and inverters
    frame = WORLD
    line_top = CENTRES["p0"] + 2.4
    for k in range(9):
        for right in (False, True):
            for name, offset in LINES.items():
                net = column_net(k, right, name)
                x = (2 * AXIS_X - (k * TILE + offset)) if right else k * TILE + offset
                y = track_y[net]
                box("m4", x - 0.1, y - 0.19, x + 0.1, line_top)
                via(3, x, y, half=0.1, narrow=(3,))
    band_right = 2 * AXIS_X
    for name, y in track_y.items():
        box("m3", -TILE + 0.4, y - 0.1, band_right, y + 0.1)
    for i in range(5):
        for latch, column in (("A", i), ("B", 5 + i)):
            u = column * 2.6
            pin_in, pin_out = inverter(u, INVERTER_Y)
            for pin, net in ((pin_in, f"SET{latch}{i}"), (pin_out, f"SET{latch}N{i}")):
                box("m2", pin[0] - 0.1, pin[1], pin[0] + 0.1, track_y[net])
                via(2, pin[0], track_y[net], narrow=(3,))
            label("m3", f"SET{latch}{i}", -TILE + 0.6, track_y[f"SET{latch}{i}"])
    box("m1", TRUNK_VDD, INVERTER_Y + 2.4 - 0.15, 2 * AXIS_X - TRUNK_VDD, INVERTER_Y + 2.4 + 0.15)
    box("m1", TRUNK_VSS, INVERTER_Y - 0.6 - 0.15, 2 * AXIS_X - TRUNK_VSS, INVERTER_Y - 0.6 + 0.15)
    for x in (TRUNK_VDD, 2 * AXIS_X - TRUNK_VDD):
        stack(x, INVERTER_Y + 2.4, 1, 4)
    for x in (TRUNK_VSS, 2 * AXIS_X - TRUNK_VSS):
        stack(x, INVERTER_Y - 0.6, 1, 4)

    # supply trunks on Metal4 at both ends, strip rails onto them
    top_y = TOP_ROW + STRIP / 2
    for right in (False, True):
        frame = Frame(AXIS_X, 0, mirror=right)
        for x in (-AXIS_X + TRUNK_VDD, -AXIS_X + TRUNK_VSS):
            box("m4", x - 0.19, INVERTER_Y - 1.0, x + 0.19, top_y)
        for centre in CENTRES.values():
            stack(-AXIS_X + TRUNK_VDD, centre + VDD_Y, 2, 4)
            stack(-AXIS_X + TRUNK_VSS, centre + VSS_Y, 2, 4)
            box("m2", -AXIS_X + TRUNK_VDD, centre + VDD_Y - 0.1, -AXIS_X - TILE, centre + VDD_Y + 0.1)
            box("m2", -AXIS_X + TRUNK_VSS, centre + VSS_Y - 0.16, -AXIS_X - TILE, centre + VSS_Y + 0.16)
        for y in (TOP_ROW, 0.0, BOTTOM_ROW):
            via(4, -AXIS_X + TRUNK_VSS, y)
    frame = WORLD
    label("m4", "VDD", TRUNK_VDD, INVERTER_Y)
    label("m4", "VSS", TRUNK_VSS, INVERTER_Y)

    # ground plane under every mim
    plane = pya.Region(pya.Box(um(TRUNK_VSS - 0.3), um(BOTTOM_ROW - STRIP / 2 - 0.2),
                               um(2 * AXIS_X - TRUNK_VSS + 0.3), um(top_y - 0.3)))
    for hole in holes:
        plane -= pya.Region(pya.Box(*[um(v) for v in hole]))
    top.shapes(index["m5"]).insert(plane)


def plate_island(u, v):
    box("tv1", u - 0.21, v - 0.21, u + 0.21, v + 0.21)
    box("m5", u - 0.31, v - 0.31, u + 0.31, v + 0.31)
    x1, y1 = frame.point(u - 0.52, v - 0.52)
    x2, y2 = frame.point(u + 0.52, v + 0.52)
    holes.append((min(x1, x2), y1, max(x1, x2), y2))
    via(4, u, v)


draw()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
