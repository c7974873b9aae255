# ============================================================================
# memory_core.py  Drawn memory core as one leaf cell
# ============================================================================
import sys

from shapes import (Frame, box, contact_column, hline, label, lefts, merged, mos,
                    port, start, tap, via1, via2, vline, write)

start("memory_core")

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
UNIT_W   = 49                # M3, M4 and support units
UNIT_L   = 7
MAIN_L   = 2                 # M1 and M2 units, 20 um wide
GAP      = 0.7               # between islands, so that implants stay 0.38 apart
MAIN_Y   = 1.6               # M1 and M2
CASC_Y   = MAIN_Y + 22.1     # M1C and M2C
CASC_T   = CASC_Y + 20
TRACK_Y  = CASC_T + 3.8      # track switch, with M3C and M4C beside it
CASP_Y   = TRACK_Y + 0.25
PMOS_Y   = CASC_T + 6.3      # lower row of M3, M4 and support units
PMOS_T   = PMOS_Y + UNIT_W
UPPER_Y  = PMOS_T + 1.2      # upper row, its G bus in the gap
UPPER_T  = UPPER_Y + UNIT_W
PAIR     = 1.5 + 2 * UNIT_L
ARRAY_X  = lefts([PAIR] * 8, 1.0)
EDGE     = ARRAY_X[-1] + PAIR
MAIN_X   = lefts([1.5 + 2 * MAIN_L] * 5, GAP)
MAIN_TAP = -MAIN_X[0] + 0.65 # p-tap columns beside the mirror rows
CASC_TAP = 6.6               # p-tap columns beside the cascode row
SIDE_TAP = EDGE + 0.475      # n-tap columns beside the array
NWELL_X  = EDGE + 0.86
LEFT     = -NWELL_X
RIGHT    = NWELL_X + 0.5     # VDD drop to the switch well
X3_X     = -0.8
SWITCH_X = 19.0
SWITCH_Y = 31.0
DIODE_X  = 27.0
TAP_END  = DIODE_X + 4.5

# ----------------------------------------------------------------------------
# M1 and M2, A B B A B A A B with end dummies
# ----------------------------------------------------------------------------
x = MAIN_X
main = [
    mos(Frame(x[0], MAIN_Y), 20, MAIN_L, ["VSS", "VSS", "N1"], ["low"] * 2, "n", dummies=[0]),
    mos(Frame(x[1], MAIN_Y), 20, MAIN_L, ["N2", "VSS", "N2"], ["low"] * 2, "n"),
    mos(Frame(x[2], MAIN_Y), 20, MAIN_L, ["N1", "VSS", "N2"], ["low"] * 2, "n"),
    mos(Frame(x[3], MAIN_Y), 20, MAIN_L, ["N1", "VSS", "N1"], ["low"] * 2, "n"),
    mos(Frame(x[4], MAIN_Y), 20, MAIN_L, ["N2", "VSS", "VSS"], ["low"] * 2, "n", dummies=[1]),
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

# ----------------------------------------------------------------------------
# M3 and M4, A B B A B A A B over B A A B A B B A, between the support units
# ----------------------------------------------------------------------------
# Each strip holds one M3 and one M4 unit on a shared VDD column, and the
# rows cross so that both devices have their centroid on the array's
# centre. Two support pairs at each end of each row are the end dummies,
# so every M3 and M4 unit has a unit of its own size beside it. Their
# gates are G and all else is VDD, so G meets only VDD at the rows' ends.
x = ARRAY_X
support = ["VDD", "VDD", "VDD"]
orders = {PMOS_Y: [["S3", "VDD", "S4"], ["S4", "VDD", "S3"], ["S4", "VDD", "S3"], ["S3", "VDD", "S4"]],
          UPPER_Y: [["S4", "VDD", "S3"], ["S3", "VDD", "S4"], ["S3", "VDD", "S4"], ["S4", "VDD", "S3"]]}
rows = {}
for row_y, order in orders.items():
    rows[row_y] = [
        *[mos(Frame(x[i], row_y), UNIT_W, UNIT_L, support, ["low"] * 2, "p") for i in range(2)],
        *[mos(Frame(x[i + 2], row_y), UNIT_W, UNIT_L, nets, ["low"] * 2, "p")
          for i, nets in enumerate(order)],
        *[mos(Frame(x[i], row_y), UNIT_W, UNIT_L, support, ["low"] * 2, "p") for i in range(6, 8)],
    ]
array_taps = [round(x[i] - 0.5, 3) for i in range(1, 8)]
g_first, g_last = x[0] + 0.5, x[7] + PAIR - 0.5

# ----------------------------------------------------------------------------
# M3C and M4C, mirrored about the axis
# ----------------------------------------------------------------------------
# Drawn lengthwise beside the track switch, drains down and sources up, so
# that only the quiet S3 and S4 face G.
casp = [
    mos(Frame(-21.6, CASP_Y, True), 20, 0.5, ["X3", "S3"], ["low"], "p", lvt=True),
    mos(Frame(1.6, CASP_Y, True), 20, 0.5, ["Y", "S4"], ["high"], "p", lvt=True),
]
casp_heads = (-21.935, 21.935)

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
# The array's well reaches down round M3C and M4C and leaves a notch for the
# track switch.
box("nwell", -NWELL_X, TRACK_Y + 1.4, NWELL_X, UPPER_T + 2.86)
for side in (-1, 1):
    box("nwell", side * 1.42, CASP_Y - 0.18, side * 21.8, TRACK_Y + 1.4)
box("nwell", SWITCH_X - 0.8, SWITCH_Y + 2.5, SWITCH_X + 3.45, SWITCH_Y + 7.05)

tap(-SIDE_TAP - 0.205, UPPER_T + 2.27, SIDE_TAP + 0.205, UPPER_T + 2.68, "n")
for side in (-1, 1):
    tap(side * (SIDE_TAP - 0.205), PMOS_Y, side * (SIDE_TAP + 0.205), UPPER_T + 1.8, "n")
    box("nsdm", side * (SIDE_TAP - 0.33), UPPER_T + 1.675, side * (SIDE_TAP + 0.33), UPPER_T + 2.805)
    vline("met1", side * SIDE_TAP, UPPER_T + 1.0, UPPER_T + 2.5)
    tap(side * (MAIN_TAP - 0.205), MAIN_Y - 0.3, side * (MAIN_TAP + 0.205), CASC_T + 0.2, "p")
    tap(side * (CASC_TAP - 0.205), CASC_Y - 0.3, side * (CASC_TAP + 0.205), CASC_T + 0.2, "p")
for row_y in rows:
    for x in array_taps:
        tap(x - 0.205, row_y, x + 0.205, row_y + UNIT_W, "n")
tap(SWITCH_X - 0.58, SWITCH_Y + 2.8, SWITCH_X - 0.17, SWITCH_Y + 6.8, "n")
tap(-MAIN_TAP - 0.4, 0.2, TAP_END, 0.61, "p")
tap(-MAIN_TAP - 0.4, CASC_T + 0.9, TAP_END, CASC_T + 1.31, "p")
tap(SWITCH_X - 0.4, SWITCH_Y - 2.8, SWITCH_X + 5.2, SWITCH_Y - 2.39, "p")

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
VSS_Y = MAIN_Y + 10
for x in (-MAIN_TAP, MAIN_TAP):
    vline("met1", x, 0.3, CASC_T + 1.2)
    via1(x, VSS_Y)
for x in (-CASC_TAP, CASC_TAP):
    vline("met1", x, CASC_Y, CASC_T + 1.2)
for x in (main_nets["VSS"][0], main_nets["VSS"][-1]):
    vline("met1", x, 0.3, MAIN_Y + 1.0)
for x in main_nets["VSS"]:
    via1(x, VSS_Y)
hline("met2", VSS_Y, -MAIN_TAP, MAIN_TAP)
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
VDD_Y = PMOS_Y + 8.5
SWITCH_VDD = SWITCH_Y + 5.9
for row_y, strips in rows.items():
    for x in merged(strips)["VDD"] + array_taps + [-SIDE_TAP, SIDE_TAP]:
        via1(x, row_y + 8.5)
hline("met2", VDD_Y, -SIDE_TAP, RIGHT)
hline("met2", UPPER_Y + 8.5, -SIDE_TAP, SIDE_TAP)
via2(RIGHT, VDD_Y)
vline("met3", RIGHT, SWITCH_VDD, VDD_Y, 0.4)
via2(RIGHT, SWITCH_VDD)
via1(SWITCH_X - 0.375, SWITCH_VDD)
hline("met2", SWITCH_VDD, SWITCH_X - 0.375, RIGHT)

# ----------------------------------------------------------------------------
# IN and VCASN
# ----------------------------------------------------------------------------
IN_Y = CASC_Y + 6
IN_X = -7.5
box("met1", in_gate - 0.5, MAIN_Y - 0.45, main[-1][1][0] + 0.5, MAIN_Y - 0.22)
via1(in_gate, MAIN_Y - 0.335)
hline("met2", MAIN_Y - 0.335, LEFT, IN_X)
via2(IN_X, MAIN_Y - 0.335)
vline("met3", IN_X, MAIN_Y - 0.335, IN_Y, 0.4)
via2(IN_X, IN_Y)
for x in casc_nets["IN"]:
    via1(x, IN_Y)
hline("met2", IN_Y, IN_X, casc_nets["IN"][-1])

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
        near = [place for place in main_nets[net] if abs(place - x) < 0.5]
        if near:
            box("met1", min(x, *near) - 0.16, level - 0.16, max(x, *near) + 0.16, level + 0.16)
        else:
            via1(x, level)
    places = main_nets[net] + casc_nets[net]
    hline("met2", level, min(places), max(places))

# ----------------------------------------------------------------------------
# G
# ----------------------------------------------------------------------------
# Each row's bus runs along its gate heads, and the strap between them
# rises on the axis over the centre tap column.
for row_y in rows:
    box("met1", g_first, row_y - 0.45, g_last, row_y - 0.22)
    via1(0, row_y - 0.335)
    via2(0, row_y - 0.335)
vline("met3", 0, PMOS_Y - 0.335, UPPER_Y - 0.335, 0.4)
box("met1", -0.13, TRACK_Y + 0.105, 0.13, PMOS_Y - 0.22)

# ----------------------------------------------------------------------------
# S3 and S4
# ----------------------------------------------------------------------------
# Both buses cross each row's foot, and one drop each crosses the G bus
# over a VDD column of a centre strip, where no gate lies beneath. The
# rows' buses are joined in met3 over the same two columns.
S3_Y = PMOS_Y + 1.0
S4_Y = PMOS_Y + 1.8
s3_drop = rows[PMOS_Y][3][0]["VDD"][0]
s4_drop = rows[PMOS_Y][4][0]["VDD"][0]
for row_y, strips in rows.items():
    row_nets = merged(strips)
    for net, level, drop in (("S3", row_y + 1.0, s3_drop), ("S4", row_y + 1.8, s4_drop)):
        for x in row_nets[net]:
            via1(x, level)
        places = row_nets[net] + [drop]
        hline("met2", level, min(places), max(places))
        via2(drop, level)
vline("met2", s3_drop, CASP_Y + 1.25, S3_Y, 0.32)
via1(s3_drop, CASP_Y + 1.25)
vline("met3", s3_drop, S3_Y, UPPER_Y + 1.0, 0.4)
vline("met3", s4_drop, CASP_Y + 1.25, UPPER_Y + 1.8, 0.4)
via1(s4_drop, CASP_Y + 1.25)
via2(s4_drop, CASP_Y + 1.25)

# ----------------------------------------------------------------------------
# VCASP
# ----------------------------------------------------------------------------
VCASP_Y = TRACK_Y - 1.9
for x in casp_heads:
    vline("met1", x, VCASP_Y, CASP_Y + 0.9)
    via1(x, VCASP_Y)
hline("met2", VCASP_Y, LEFT, casp_heads[1])

# ----------------------------------------------------------------------------
# TRACK and TRACK_B
# ----------------------------------------------------------------------------
# The lines leave the switch under M3C and drop beside the input mirror, so
# that they never run along the array's foot.
TRACK_LINE  = TRACK_Y - 0.7
TRACKB_LINE = TRACK_Y - 1.3
DRIVE_Y     = CASC_Y + 12.9
box("met1", -0.545, TRACK_LINE - 0.16, -0.255, TRACK_Y - 0.22)
box("met1", 0.305, TRACKB_LINE - 0.16, 0.595, TRACK_Y - 0.22)
for x, level, drop, out in ((-0.4, TRACK_LINE, -8.3, DRIVE_Y + 0.6),
                            (0.45, TRACKB_LINE, -9.1, DRIVE_Y)):
    via1(x, level)
    hline("met2", level, drop, x)
    via2(drop, level)
    vline("met3", drop, out, level, 0.4)
    via2(drop, out)
    hline("met2", out, LEFT, drop)

# ----------------------------------------------------------------------------
# X3, Y, D2, OUT and DUMP
# ----------------------------------------------------------------------------
X3_LINE   = SWITCH_Y + 0.35
DUMP_LINE = SWITCH_Y + 1.15
D2_LINE   = SWITCH_Y + 3.3
Y_LINE    = SWITCH_Y + 4.1
OUT_LINE  = SWITCH_Y + 4.9
X3_DROP   = 17.6
Y_DROP    = 18.4

box("met1", -1.7, CASP_Y + 0.12, -0.67, CASP_Y + 0.38)
via1(X3_X, TRACK_Y + 0.5)
via2(X3_X, TRACK_Y + 0.5)
vline("met3", X3_X, CASC_T + 1.1, TRACK_Y + 0.5, 0.4)
hline("met3", CASC_T + 1.1, X3_X - 0.2, X3_DROP + 0.2, 0.4)
vline("met3", X3_DROP, X3_LINE, CASC_T + 1.1, 0.4)
via2(X3_DROP, X3_LINE)
for x in switch_n[0]["X3"]:
    via1(x, X3_LINE)
hline("met2", X3_LINE, X3_DROP, max(switch["X3"]))

via1(Y_DROP, CASP_Y + 0.25)
via2(Y_DROP, CASP_Y + 0.25)
vline("met3", Y_DROP, Y_LINE, CASP_Y + 0.25, 0.4)
via2(Y_DROP, Y_LINE)
via1(switch["Y"][0], Y_LINE)
hline("met2", Y_LINE, Y_DROP, switch["Y"][0])

via1(casc_nets["D2"][0], D2_LINE)
via1(switch["D2"][0], D2_LINE)
hline("met2", D2_LINE, casc_nets["D2"][0], switch["D2"][0])

via1(switch["OUT"][0], OUT_LINE)
hline("met2", OUT_LINE, switch["OUT"][0], RIGHT + 0.5)

for x in switch["DUMP"][:1] + diode[0]["DUMP"]:
    via1(x, DUMP_LINE)
hline("met2", DUMP_LINE, switch["DUMP"][0], diode[0]["DUMP"][-1])

# ----------------------------------------------------------------------------
# READ and READ_B
# ----------------------------------------------------------------------------
# The NMOS strip's heads face down and the PMOS strip's face up. Each side
# has its own pair of lines, joined by met3 running down to the cell's edge.
read_x, read_b_x = SWITCH_X + 6.0, SWITCH_X + 6.8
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
# Labels
# ----------------------------------------------------------------------------
port("IN",      "met2", LEFT, MAIN_Y - 0.485, LEFT + 0.6, MAIN_Y - 0.185)
port("VCASN",   "met2", LEFT, CASC_T + 0.185, LEFT + 0.6, CASC_T + 0.485)
port("VCASP",   "met2", LEFT, VCASP_Y - 0.15, LEFT + 0.6, VCASP_Y + 0.15)
port("TRACK",   "met2", LEFT, DRIVE_Y + 0.45, LEFT + 0.6, DRIVE_Y + 0.75)
port("TRACK_B", "met2", LEFT + 8, DRIVE_Y - 0.15, LEFT + 8.6, DRIVE_Y + 0.15)
port("VDD",     "met2", -SIDE_TAP, VDD_Y - 0.15, -SIDE_TAP + 0.6, VDD_Y + 0.15)
port("VSS",     "met1", -6.9, 0.29, -6.3, 0.52)
port("OUT",     "met2", RIGHT - 0.1, OUT_LINE - 0.15, RIGHT + 0.5, OUT_LINE + 0.15)
port("READ",    "met3", read_x - 0.2, 0, read_x + 0.2, 0.6)
port("READ_B",  "met3", read_b_x - 0.2, 2.0, read_b_x + 0.2, 2.6)

for name, layer, x, y in (("G", "met1", 0, TRACK_Y + 1.6),
                          ("X3", "met3", X3_X, TRACK_Y - 0.3),
                          ("DUMP", "met2", DIODE_X - 1.0, DUMP_LINE)):
    label(name, layer, x, y)

write(sys.argv[1])
