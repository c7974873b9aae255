# ============================================================================
# memory_core.py  Drawn memory core as one leaf cell
# ============================================================================
import math
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via1":  (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "npc":   (95, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "lvtn":  (125, 44),
}
LABEL = 5
PIN   = 16

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("memory_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def nm(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(index[layer]).insert(shape)


def spread(low, high, size, space):
    count = int((high - low - size) / (size + space) + 1e-6) + 1
    used = count * size + (count - 1) * space
    start = low + math.floor((high - low - used) / 2 * 200 + 1e-6) / 200
    return [round(start + i * (size + space), 3) for i in range(count)]


class Frame:
    """Local u along the strip, v across it; a turned frame swaps x and y."""

    def __init__(self, x, y, turned=False):
        self.x, self.y, self.turned = x, y, turned

    def box(self, layer, u1, v1, u2, v2):
        if self.turned:
            box(layer, self.x + v1, self.y + u1, self.x + v2, self.y + u2)
        else:
            box(layer, self.x + u1, self.y + v1, self.x + u2, self.y + v2)

    def along(self, u):
        return round((self.y if self.turned else self.x) + u, 3)


def via1(x, y):
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(x, y):
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def hline(layer, y, x1, x2, width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vline(layer, x, y1, y2, width=0.26):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def port(name, layer, x1, y1, x2, y2):
    number = LAYERS[layer][0]
    shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(number, PIN)).insert(shape)
    top.shapes(layout.layer(number, LABEL)).insert(db.Text(name, db.Trans(shape.center())))


# ----------------------------------------------------------------------------
# Contacts and taps
# ----------------------------------------------------------------------------
def contact_column(frame, centre, width):
    rows = spread(0.06, width - 0.06, 0.17, 0.17)
    for v in rows:
        frame.box("licon", centre - 0.085, v, centre + 0.085, v + 0.17)
    frame.box("li", centre - 0.085, rows[0] - 0.08, centre + 0.085, rows[-1] + 0.25)
    cuts = spread(rows[0], rows[-1] + 0.17, 0.17, 0.19)
    for v in cuts:
        frame.box("mcon", centre - 0.085, v, centre + 0.085, v + 0.17)
    frame.box("met1", centre - 0.13, 0, centre + 0.13, width)


def tap(x1, y1, x2, y2, kind):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    box("tap", x1, y1, x2, y2)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    turned = (y2 - y1) > (x2 - x1)
    frame = Frame(x1, y1, turned)
    length, width = (y2 - y1, x2 - x1) if turned else (x2 - x1, y2 - y1)
    centre = width / 2
    holes = spread(0.12, length - 0.12, 0.17, 0.17)
    for u in holes:
        frame.box("licon", u, centre - 0.085, u + 0.17, centre + 0.085)
    frame.box("li", holes[0] - 0.08, centre - 0.085, holes[-1] + 0.25, centre + 0.085)
    cuts = spread(holes[0], holes[-1] + 0.17, 0.17, 0.19)
    for u in cuts:
        frame.box("mcon", u, centre - 0.085, u + 0.17, centre + 0.085)
    frame.box("met1", cuts[0] - 0.06, centre - 0.115, cuts[-1] + 0.23, centre + 0.115)


# ----------------------------------------------------------------------------
# MOS strip
# ----------------------------------------------------------------------------
def mos(frame, width, length, terminals, heads, kind, lvt=False, sd=0.5, dummies=()):
    """One diffusion strip: a gate between each pair of terminals.

    heads names the side of each gate's contact ("low", "high" or "" for
    none). Dummy gates are tied by li to both neighbours at the head.
    """
    gates = len(terminals) - 1
    total = round((gates + 1) * sd + gates * length, 3)
    frame.box("diff", 0, 0, total, width)
    frame.box("psdm" if kind == "p" else "nsdm", -0.125, -0.125, total + 0.125, width + 0.125)
    if lvt:
        frame.box("lvtn", -0.18, -0.18, total + 0.18, width + 0.18)

    columns = [round(i * (sd + length) + sd / 2, 3) for i in range(gates + 1)]
    for centre in columns:
        contact_column(frame, centre, width)

    npc = {}
    for g in range(gates):
        u1 = round(sd + g * (sd + length), 3)
        u2 = round(u1 + length, 3)
        side = heads[g]
        low = -0.5 if side == "low" else -0.13
        high = width + 0.5 if side == "high" else width + 0.13
        frame.box("poly", u1, low, u2, high)
        if not side:
            continue

        # Gate head
        inset = 0.1 if length >= 0.37 else 0
        holes = spread(u1 + inset, u2 - inset, 0.17, 0.17)
        near, far = (-0.25, -0.42) if side == "low" else (width + 0.25, width + 0.42)
        edge, cap = (-0.17, -0.5) if side == "low" else (width + 0.17, width + 0.5)
        for u in holes:
            frame.box("licon", u, near, u + 0.17, far)
        frame.box("poly", min(u1, holes[0] - 0.05), edge, max(u2, holes[-1] + 0.22), cap)
        first, last = npc.get(side, (holes[0], holes[-1]))
        npc[side] = (min(first, holes[0]), max(last, holes[-1]))
        frame.box("li", holes[0] - 0.08, near, holes[-1] + 0.25, far)
        if g in dummies:
            for centre in (u1 - sd / 2, u2 + sd / 2):
                frame.box("li", centre - 0.085, near, centre + 0.085, 0.3 if side == "low" else width - 0.3)
                frame.box("li", min(centre - 0.085, holes[0]), near, max(centre + 0.085, holes[-1]), far)
            continue
        cuts = spread(holes[0], holes[-1] + 0.17, 0.17, 0.19)
        for u in cuts:
            frame.box("mcon", u, near, u + 0.17, far)
        grow = 0.03 if side == "low" else -0.03
        frame.box("met1", cuts[0] - 0.06, near + grow, cuts[-1] + 0.23, far - grow)

    for side, (first, last) in npc.items():
        near, far = (-0.15, -0.52) if side == "low" else (width + 0.15, width + 0.52)
        frame.box("npc", first - 0.1, near, last + 0.27, far)

    found = {}
    for net, u in zip(terminals, columns):
        found.setdefault(net, []).append(frame.along(u))
    return found, [frame.along(sd + g * (sd + length) + length / 2) for g in range(gates)]


def lefts(widths, gaps):
    """Left edges of islands placed side by side, centred on the axis."""
    gaps = gaps if isinstance(gaps, list) else [gaps] * (len(widths) - 1)
    x = -(sum(widths) + sum(gaps)) / 2
    edges = []
    for width, gap in zip(widths, gaps + [0]):
        edges.append(round(x, 3))
        x += width + gap
    return edges


def merged(strips):
    found = {}
    for columns, _ in strips:
        for net, places in columns.items():
            found.setdefault(net, []).extend(places)
    return found


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
GAP      = 0.7               # between islands, so that implants stay 0.38 apart
MAIN_Y   = 1.6               # M1 and M2
CASC_Y   = MAIN_Y + 22.1     # M1C and M2C
CASC_T   = CASC_Y + 20
TRACK_Y  = CASC_T + 3.2      # track switch and dummy
PMOS_Y   = TRACK_Y + 2.2     # M3 and M4 array, support capacitor
PMOS_T   = PMOS_Y + 28
CASP_Y   = PMOS_T + 2.1      # M3C and M4C
TOP      = CASP_Y + 2.7
ARRAY_X  = lefts([5.0] + [9.5] * 5 + [5.0], [GAP] + [1.0] * 4 + [GAP])
EDGE     = ARRAY_X[-1] + 5.0
SIDE_TAP = EDGE + 0.475      # n-tap columns beside the array
NWELL_X  = EDGE + 0.86
LEFT     = -NWELL_X
RIGHT    = NWELL_X + 0.5     # Y, X3 and VDD come down here
X3_X     = -0.8
SWITCH_X = 10.0
SWITCH_Y = 31.0
DIODE_X  = 18.0

# ----------------------------------------------------------------------------
# M1 and M2, A B B A with end dummies
# ----------------------------------------------------------------------------
x = lefts([3.5] * 3, GAP)
main = [
    mos(Frame(x[0], MAIN_Y), 20, 1, ["VSS", "VSS", "N1"], ["low"] * 2, "n", dummies=[0]),
    mos(Frame(x[1], MAIN_Y), 20, 1, ["N2", "VSS", "N2"], ["low"] * 2, "n"),
    mos(Frame(x[2], MAIN_Y), 20, 1, ["N1", "VSS", "VSS"], ["low"] * 2, "n", dummies=[1]),
]
main_nets = merged(main)
in_gate = main[0][1][1]

# ----------------------------------------------------------------------------
# M1C and M2C above them
# ----------------------------------------------------------------------------
x = lefts([1.5, 1.5, 2.5, 1.5, 1.5], GAP)
casc = [
    mos(Frame(x[0], CASC_Y), 20, 0.5, ["VSS", "VSS"], ["high"], "n", dummies=[0]),
    mos(Frame(x[1], CASC_Y), 20, 0.5, ["IN", "N1"], ["high"], "n"),
    mos(Frame(x[2], CASC_Y), 20, 0.5, ["N2", "D2", "N2"], ["high"] * 2, "n"),
    mos(Frame(x[3], CASC_Y), 20, 0.5, ["N1", "IN"], ["high"], "n"),
    mos(Frame(x[4], CASC_Y), 20, 0.5, ["VSS", "VSS"], ["high"], "n", dummies=[0]),
]
casc_nets = merged(casc)
vcasn_gate = casc[1][1][0]

# ----------------------------------------------------------------------------
# Track switch and half-size dummy
# ----------------------------------------------------------------------------
# XST and XSD share their G junction, and XSD's far junction is the only
# other n+ on G. The shared one steps from 1 to 0.5 um wide 0.25 um past
# XST's gate, the least diffusion overhang, and keeps 0.075 um from XSD's poly.
y = TRACK_Y
box("diff", X3_X - 0.125, y, 0.11, y + 1.0)
box("diff", 0.11, y, 0.6, y + 0.5)
box("nsdm", X3_X - 0.25, y - 0.125, 0.725, y + 1.125)
contact_column(Frame(0, y), X3_X, 1.0)

box("poly", -0.29, y - 0.5, -0.14, y + 1.13)
box("poly", 0.185, y - 0.5, 0.335, y + 0.63)
box("poly", -0.535, y - 0.5, -0.14, y - 0.17)
box("poly", 0.185, y - 0.5, 0.585, y - 0.17)
box("npc", -0.585, y - 0.52, 0.635, y - 0.15)
for left in (-0.485, 0.365):
    box("licon", left, y - 0.42, left + 0.17, y - 0.25)
    box("li", left - 0.08, y - 0.42, left + 0.25, y - 0.25)
    box("mcon", left, y - 0.42, left + 0.17, y - 0.25)

for left in (-0.085, 0.39):
    box("licon", left, y + 0.165, left + 0.17, y + 0.335)
box("li", -0.165, y + 0.165, 0.64, y + 0.335)
box("mcon", -0.085, y + 0.165, 0.085, y + 0.335)

TRACK_LINE  = y - 0.7
TRACKB_LINE = y - 1.3
box("met1", -0.545, TRACK_LINE - 0.16, -0.255, y - 0.22)
box("met1", 0.305, TRACKB_LINE - 0.16, 0.595, y - 0.22)
via1(-0.4, TRACK_LINE)
via1(0.45, TRACKB_LINE)
hline("met2", TRACK_LINE, LEFT, -0.4)
hline("met2", TRACKB_LINE, LEFT, 0.45)

# ----------------------------------------------------------------------------
# M3 and M4, A B B A / B A A B, dummies and support capacitor
# ----------------------------------------------------------------------------
x = ARRAY_X
array_taps = [round(x[i] - 0.5, 3) for i in range(2, 6)]
array = [
    mos(Frame(x[0], PMOS_Y), 30, 4, ["VDD", "VDD"], ["low"], "p"),
    mos(Frame(x[1], PMOS_Y), 28, 4, ["VDD", "VDD", "S3"], ["low"] * 2, "p", dummies=[0]),
    mos(Frame(x[2], PMOS_Y), 28, 4, ["S4", "VDD", "S4"], ["low"] * 2, "p"),
    mos(Frame(x[3], PMOS_Y), 28, 4, ["S3", "VDD", "S4"], ["low"] * 2, "p"),
    mos(Frame(x[4], PMOS_Y), 28, 4, ["S3", "VDD", "S3"], ["low"] * 2, "p"),
    mos(Frame(x[5], PMOS_Y), 28, 4, ["S4", "VDD", "VDD"], ["low"] * 2, "p", dummies=[1]),
    mos(Frame(x[6], PMOS_Y), 30, 4, ["VDD", "VDD"], ["low"], "p"),
]
array_nets = merged(array)
g_first, g_last = x[0] + 0.5, x[6] + 4.5

# ----------------------------------------------------------------------------
# M3C and M4C, mirrored about the axis
# ----------------------------------------------------------------------------
# Drawn across the array with one gate line, contacted on the axis.
casp = [
    mos(Frame(-20.5, CASP_Y, True), 20, 0.5, ["S3", "X3"], [""], "p", lvt=True),
    mos(Frame(0.5, CASP_Y, True), 20, 0.5, ["S4", "Y"], [""], "p", lvt=True),
]
box("poly", -0.37, CASP_Y + 0.5, 0.37, CASP_Y + 1.0)
box("licon", -0.085, CASP_Y + 0.665, 0.085, CASP_Y + 0.835)
box("npc", -0.185, CASP_Y + 0.565, 0.185, CASP_Y + 0.935)
box("li", -0.085, CASP_Y + 0.585, 0.085, CASP_Y + 0.915)
box("mcon", -0.085, CASP_Y + 0.665, 0.085, CASP_Y + 0.835)
via1(0, CASP_Y + 0.75)

# ----------------------------------------------------------------------------
# Switches and DUMP diode
# ----------------------------------------------------------------------------
# The NMOS and PMOS switch strips share their X3, D2, OUT and Y columns.
switch_n = mos(Frame(SWITCH_X, SWITCH_Y), 2, 0.15, ["X3", "D2", "OUT", "Y", "DUMP", "X3"],
               ["low"] * 5, "n", lvt=True, sd=0.7)
switch_p = mos(Frame(SWITCH_X + 0.1, SWITCH_Y + 2.8), 4, 0.35, ["X3", "D2", "OUT", "Y"],
               ["high"] * 3, "p", lvt=True)
for x in switch_p[0]["X3"] + switch_p[0]["D2"] + switch_p[0]["OUT"] + switch_p[0]["Y"]:
    vline("met1", x, SWITCH_Y + 1.9, SWITCH_Y + 2.9)
switch = merged([switch_n, switch_p])

diode = mos(Frame(DIODE_X, CASC_Y), 20, 0.35, ["VSS", "DUMP", "VSS", "DUMP", "VSS"],
            ["low"] * 4, "n", lvt=True)
box("met1", diode[1][0] - 0.145, CASC_Y - 0.45, diode[1][-1] + 0.145, CASC_Y - 0.22)
for x in diode[0]["DUMP"]:
    vline("met1", x, CASC_Y - 0.45, CASC_Y + 1.0)

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------
box("nwell", -NWELL_X, PMOS_Y - 0.8, NWELL_X, CASP_Y + 2.4)
box("nwell", SWITCH_X - 0.8, SWITCH_Y + 2.5, SWITCH_X + 3.45, SWITCH_Y + 7.05)
tap(-SIDE_TAP - 0.205, CASP_Y + 1.77, SIDE_TAP + 0.205, CASP_Y + 2.18, "n")
for side in (-1, 1):
    tap(side * (SIDE_TAP - 0.205), PMOS_Y, side * (SIDE_TAP + 0.205), CASP_Y + 1.3, "n")
    box("nsdm", side * (SIDE_TAP - 0.33), CASP_Y + 1.175, side * (SIDE_TAP + 0.33), CASP_Y + 2.305)
    vline("met1", side * SIDE_TAP, CASP_Y + 1.0, CASP_Y + 2.0)
    tap(side * 6.395, MAIN_Y - 0.3, side * 6.805, CASC_T + 0.2, "p")
tap(SWITCH_X - 0.58, SWITCH_Y + 2.8, SWITCH_X - 0.17, SWITCH_Y + 6.8, "n")
tap(-7.0, 0.2, 22.5, 0.61, "p")
tap(-7.0, CASC_T + 0.9, 22.5, CASC_T + 1.31, "p")
tap(SWITCH_X - 0.4, SWITCH_Y - 2.8, SWITCH_X + 5.2, SWITCH_Y - 2.39, "p")

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
VSS_Y = MAIN_Y + 10
for x in (-6.6, 6.6):
    vline("met1", x, 0.3, CASC_T + 1.2)
    via1(x, VSS_Y)
for x in (main_nets["VSS"][0], main_nets["VSS"][-1]):
    vline("met1", x, 0.3, MAIN_Y + 1.0)
for x in main_nets["VSS"]:
    via1(x, VSS_Y)
hline("met2", VSS_Y, -6.6, 6.6)
for x in (casc_nets["VSS"][0], casc_nets["VSS"][-1]) + tuple(diode[0]["VSS"]):
    vline("met1", x, CASC_T - 1.0, CASC_T + 1.2)

SWITCH_VSS = SWITCH_Y - 2.595
via1(SWITCH_X + 2.0, SWITCH_VSS)
for x in diode[0]["VSS"]:
    via1(x, SWITCH_VSS)
hline("met2", SWITCH_VSS, SWITCH_X + 2.0, diode[0]["VSS"][-1])

# ----------------------------------------------------------------------------
# VDD
# ----------------------------------------------------------------------------
VDD_Y = PMOS_Y + 14
VDD_X = RIGHT + 2.0
SWITCH_VDD = SWITCH_Y + 5.9
for x in array_taps:
    tap(x - 0.205, PMOS_Y, x + 0.205, PMOS_T, "n")
for x in array_nets["VDD"] + array_taps + [-SIDE_TAP, SIDE_TAP]:
    via1(x, VDD_Y)
hline("met2", VDD_Y, -SIDE_TAP, VDD_X)
via2(VDD_X, VDD_Y)
vline("met3", VDD_X, SWITCH_VDD, VDD_Y, 0.4)
via2(VDD_X, SWITCH_VDD)
via1(SWITCH_X - 0.375, SWITCH_VDD)
hline("met2", SWITCH_VDD, SWITCH_X - 0.375, VDD_X)

# ----------------------------------------------------------------------------
# IN and VCASN
# ----------------------------------------------------------------------------
IN_Y = CASC_Y + 6
box("met1", in_gate - 0.5, MAIN_Y - 0.45, main[2][1][0] + 0.5, MAIN_Y - 0.22)
via1(in_gate, MAIN_Y - 0.335)
hline("met2", MAIN_Y - 0.335, LEFT, in_gate)
via2(-7.5, MAIN_Y - 0.335)
vline("met3", -7.5, MAIN_Y - 0.335, IN_Y, 0.4)
via2(-7.5, IN_Y)
for x in casc_nets["IN"]:
    via1(x, IN_Y)
hline("met2", IN_Y, -7.5, casc_nets["IN"][-1])

box("met1", vcasn_gate - 0.25, CASC_T + 0.22, casc[3][1][0] + 0.25, CASC_T + 0.45)
via1(vcasn_gate, CASC_T + 0.335)
hline("met2", CASC_T + 0.335, LEFT, vcasn_gate)

# ----------------------------------------------------------------------------
# N1 and N2
# ----------------------------------------------------------------------------
N2_Y = MAIN_Y + 20.55
N1_Y = MAIN_Y + 21.35
for net, level in (("N1", N1_Y), ("N2", N2_Y)):
    for x in main_nets[net]:
        vline("met1", x, MAIN_Y + 19.0, level + 0.16)
        via1(x, level)
    for x in casc_nets[net]:
        vline("met1", x, level - 0.16, CASC_Y + 1.0)
        via1(x, level)
    places = main_nets[net] + casc_nets[net]
    hline("met2", level, min(places), max(places))

# ----------------------------------------------------------------------------
# G
# ----------------------------------------------------------------------------
box("met1", g_first, PMOS_Y - 0.45, g_last, PMOS_Y - 0.22)
box("met1", -0.13, TRACK_Y + 0.105, 0.13, PMOS_Y - 0.22)

# ----------------------------------------------------------------------------
# S3 and S4
# ----------------------------------------------------------------------------
S4_Y = PMOS_T + 0.65
S3_Y = PMOS_T + 1.45
s3_stub = array[2][0]["VDD"][0]
s4_stub = array[4][0]["VDD"][0]
for net, level in (("S3", S3_Y), ("S4", S4_Y)):
    for x in array_nets[net]:
        vline("met1", x, PMOS_T - 1.0, level + 0.16)
        via1(x, level)
vline("met1", s3_stub, S3_Y - 0.16, CASP_Y + 0.38)
vline("met1", s4_stub, S4_Y - 0.16, CASP_Y + 0.38)
via1(s3_stub, S3_Y)
via1(s4_stub, S4_Y)
hline("met2", S3_Y, min(array_nets["S3"] + [s3_stub]), max(array_nets["S3"] + [s3_stub]))
hline("met2", S4_Y, min(array_nets["S4"] + [s4_stub]), max(array_nets["S4"] + [s4_stub]))

# ----------------------------------------------------------------------------
# X3, Y, D2, OUT and DUMP
# ----------------------------------------------------------------------------
X3_LINE   = SWITCH_Y + 0.35
DUMP_LINE = SWITCH_Y + 1.15
D2_LINE   = SWITCH_Y + 3.3
Y_LINE    = SWITCH_Y + 4.1
OUT_LINE  = SWITCH_Y + 4.9

for level in (TRACK_Y + 0.5, CASP_Y + 1.25):
    via1(X3_X, level)
    via2(X3_X, level)
vline("met3", X3_X, TRACK_Y + 0.5, CASP_Y + 2.4, 0.4)
hline("met3", CASP_Y + 2.4, X3_X - 0.2, RIGHT + 1.0, 0.4)
vline("met3", RIGHT + 1.0, X3_LINE, CASP_Y + 2.6, 0.4)
via2(RIGHT + 1.0, X3_LINE)
for x in switch_n[0]["X3"]:
    via1(x, X3_LINE)
hline("met2", X3_LINE, switch["X3"][0], RIGHT + 1.0)

via1(20.0, CASP_Y + 1.25)
hline("met2", CASP_Y + 1.25, 20.0, RIGHT)
via2(RIGHT, CASP_Y + 1.25)
vline("met3", RIGHT, Y_LINE, CASP_Y + 1.25, 0.4)
via2(RIGHT, Y_LINE)
via1(switch["Y"][0], Y_LINE)
hline("met2", Y_LINE, switch["Y"][0], RIGHT)

via1(casc_nets["D2"][0], D2_LINE)
via1(switch["D2"][0], D2_LINE)
hline("met2", D2_LINE, casc_nets["D2"][0], switch["D2"][0])

via1(switch["OUT"][0], OUT_LINE)
hline("met2", OUT_LINE, switch["OUT"][0], VDD_X + 0.5)

for x in switch["DUMP"][:1] + diode[0]["DUMP"]:
    via1(x, DUMP_LINE)
hline("met2", DUMP_LINE, switch["DUMP"][0], diode[0]["DUMP"][-1])

# ----------------------------------------------------------------------------
# READ and READ_B
# ----------------------------------------------------------------------------
# Heads of the NMOS strip face down and those of the PMOS strip face up; each
# side has its own pair of lines, joined by met3 down to the cell's edge.
read_x, read_b_x = 16.0, 16.8
gates_n, gates_p = switch_n[1], switch_p[1]
head_n, head_p = SWITCH_Y - 0.22, SWITCH_Y + 6.8 + 0.22
lines = (
    (read_x, SWITCH_Y - 1.1, [gates_n[i] for i in (1, 2, 4)], head_n),
    (read_b_x, SWITCH_Y - 1.8, [gates_n[i] for i in (0, 3)], head_n),
    (read_x, SWITCH_Y + 7.7, [gates_p[0]], head_p),
    (read_b_x, SWITCH_Y + 8.4, [gates_p[i] for i in (1, 2)], head_p),
)
for column, level, gates, head in lines:
    for x in gates:
        vline("met1", x, level, head)
        via1(x, level)
    hline("met2", level, gates[0], column)
    via2(column, level)
vline("met3", read_x, 0, SWITCH_Y + 7.9, 0.4)
vline("met3", read_b_x, 0, SWITCH_Y + 8.6, 0.4)

# ----------------------------------------------------------------------------
# VCASP
# ----------------------------------------------------------------------------
vline("met2", 0, CASP_Y + 0.75, TOP, 0.32)

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
port("IN",      "met2", LEFT, MAIN_Y - 0.485, LEFT + 0.6, MAIN_Y - 0.185)
port("VCASN",   "met2", LEFT, CASC_T + 0.185, LEFT + 0.6, CASC_T + 0.485)
port("TRACK_B", "met2", LEFT, TRACKB_LINE - 0.15, LEFT + 0.6, TRACKB_LINE + 0.15)
port("TRACK",   "met2", LEFT, TRACK_LINE - 0.15, LEFT + 0.6, TRACK_LINE + 0.15)
port("VCASP",   "met2", -0.16, TOP - 0.6, 0.16, TOP)
port("VDD",     "met2", -SIDE_TAP, VDD_Y - 0.15, -SIDE_TAP + 0.6, VDD_Y + 0.15)
port("VSS",     "met1", -6.9, 0.29, -6.3, 0.52)
port("OUT",     "met2", VDD_X - 0.1, OUT_LINE - 0.15, VDD_X + 0.5, OUT_LINE + 0.15)
port("READ",    "met3", read_x - 0.2, 0, read_x + 0.2, 0.6)
port("READ_B",  "met3", read_b_x - 0.2, 0, read_b_x + 0.2, 0.6)

for name, layer, x, y in (("G", "met1", 0, TRACK_Y + 1.2),
                          ("X3", "met3", X3_X, CASP_Y + 2.0),
                          ("DUMP", "met2", DIODE_X - 1.0, DUMP_LINE)):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, LABEL)).insert(db.Text(name, db.Trans(db.Vector(nm(x), nm(y)))))

layout.write(sys.argv[1])
