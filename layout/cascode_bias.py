# ============================================================================
# cascode_bias.py  Drawn cascode bias as one leaf cell
# ============================================================================
import sys

from shapes import Frame, box, hline, mos, port, spread, start, tap, via1, vline, write

start("cascode_bias")

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
STACK_Y  = 0.6               # XNA, XNB1, XNB2
SPLIT_Y  = STACK_Y + 0.955   # VSS taps between the stacks
SINK_Y   = SPLIT_Y + 0.9     # XNC and XND1 to XND11, five strips
SINK_P   = 1.3               # pitch of the sink strips
SINK_T   = SINK_Y + 4 * SINK_P
RES_Y    = SINK_T + 1.3      # XRF, 0.88 um off the sink's n+ (rpm.3, rpm.6, nsd.5a)
ROW_Y    = RES_Y + 1.6       # decoupling and VCASP diode
ROW_T    = ROW_Y + 10
TAP_Y    = ROW_T + 0.55      # top taps, centre line
KTAP_Y   = TAP_Y + 1.1       # VSS taps under the keep line sink
KSINK_Y  = KTAP_Y + 0.9      # XNK1 to XNK17, six strips
KWELL_Y  = KSINK_Y + 5 * SINK_P + 0.87
KNTAP_Y  = KWELL_Y + 0.5     # VDD taps, bottom of the keep well
KD_Y     = KNTAP_Y + 1.0     # XKD
CAP_Y    = KD_Y + 1.6        # XCK1 to XCK12, three strips
CAP_P    = 11.55
RES_X    = -0.8
RES_L    = 30
RES_W    = 0.35
HEAD     = 2.16              # licon.1c contact plus the end surround
END      = 47.0              # length of each stack
VSS_X    = END + 0.5
IBIAS_X  = -0.6
VCASN_X  = 33.0
PA_X     = 0.0
CP_X     = 15.3
CN_X     = 36.0
KL_X     = -1.2              # keep line, met1
KVDD_X   = 53.0              # VDD up the keep well, met1
KCASN_X  = 48.3              # VCASN up to the keep line sink, met1

# ----------------------------------------------------------------------------
# Folded sinks
# ----------------------------------------------------------------------------
def join_folds(strips, folds, base_y):
    # Each fold's shared end joins the next strip, on met1 at the left ends
    # and on met2 at the right ends, so that no link crosses a gate bar.
    for k in range(len(folds) - 1):
        low, high = base_y + k * SINK_P + 0.21, base_y + (k + 1) * SINK_P + 0.21
        shared = set(folds[k]) & set(folds[k + 1])
        x = strips[k][0][shared.pop()][0]
        if x < 1:
            vline("met1", x, low, high)
        else:
            via1(x, low)
            via1(x, high)
            vline("met2", x, low, high, 0.32)


# ----------------------------------------------------------------------------
# VCASN stack and VCASP sink, side by side
# ----------------------------------------------------------------------------
# The stack runs drain to source from left to right with its gate heads
# below. The VSS taps above it part the sink's VCASN heads from the IBIAS
# gates, which otherwise put 7 fF across the pin filter.
stack = mos(Frame(0, STACK_Y), 0.42, 15, ["IBIAS", "NB", "NB2", "VSS"], ["low"] * 3, "n")
gate_end = stack[1][-1] + 7.35

box("met1", IBIAS_X - 0.13, STACK_Y - 0.45, gate_end, STACK_Y - 0.22)
box("met1", 0.12, STACK_Y - 0.45, 0.38, STACK_Y + 0.42)
hline("met1", STACK_Y + 0.21, VSS_X - 0.9, VSS_X + 0.13, 0.26)

# The sink is twelve devices in series, folded into five strips that run
# alternately right and left. Left ends are joined on met1 and right ends
# on met2, so that the links cross no gate bar.
chain = ["VCASP"] + [f"ND{i}" for i in range(1, 12)] + ["VSS"]
folds = [chain[0:4], chain[3:7][::-1], chain[6:9], chain[8:11][::-1], chain[10:13]]
sink = []
for k, terminals in enumerate(folds):
    y = SINK_Y + k * SINK_P
    strip = mos(Frame(0, y), 0.42, 15, terminals, ["low"] * (len(terminals) - 1), "n")
    sink.append(strip)
    bar_end = gate_end if len(terminals) == 4 else VCASN_X + 0.13
    box("met1", 0.65, y - 0.45, bar_end, y - 0.22)

join_folds(sink, folds, SINK_Y)

sink_vss_x = sink[-1][0]["VSS"][0]
sink_vss_y = SINK_T + 0.21
via1(sink_vss_x, sink_vss_y)
via1(VSS_X, sink_vss_y)
hline("met2", sink_vss_y, sink_vss_x, VSS_X, 0.32)

# ----------------------------------------------------------------------------
# Pin filter XRF
# ----------------------------------------------------------------------------
# No kit primitive draws a p+ poly resistor, so the body and its heads are
# drawn here. Magic reads RPM without URPM as res_high_po. The marker covers
# the 30 um body alone and Magic adds back the 0.16 um that it takes off.
RES_END = RES_X + 2 * HEAD + RES_L
res_mid = RES_Y + RES_W / 2
box("poly", RES_X, RES_Y, RES_END, RES_Y + RES_W)
box("rpm", RES_X - 0.2, res_mid - 0.635, RES_END + 0.2, res_mid + 0.635)
box("psdm", RES_X - 0.11, RES_Y - 0.11, RES_END + 0.11, RES_Y + RES_W + 0.11)
box("npc", RES_X - 0.095, RES_Y - 0.095, RES_END + 0.095, RES_Y + RES_W + 0.095)
box("polyres", RES_X + HEAD, RES_Y, RES_END - HEAD, RES_Y + RES_W)

for outer, inner in ((RES_X, RES_X + HEAD), (RES_END, RES_END - HEAD)):
    low, high = min(outer, inner), max(outer, inner)
    slot = outer + (0.08 if outer < inner else -0.08)
    box("licon", slot, res_mid - 0.095, slot + (2.0 if outer < inner else -2.0), res_mid + 0.095)
    box("li", low, RES_Y, high, RES_Y + RES_W)
    cuts = spread(low + 0.1, high - 0.1, 0.17, 0.19)
    for x in cuts:
        box("mcon", x, res_mid - 0.085, x + 0.17, res_mid + 0.085)
    box("met1", cuts[0] - 0.06, RES_Y + 0.03, cuts[-1] + 0.23, RES_Y + 0.32)

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# XPA shares its gate bar with the decoupling device XCP.
diode = mos(Frame(PA_X, ROW_Y), 4, 4, ["VCASP", "VDD"], ["low"], "p")
decap_p = mos(Frame(CP_X, ROW_Y), 10, 10, ["VDD", "VDD"], ["low"], "p", lvt=True)

box("met1", PA_X + 0.12, ROW_Y - 0.45, decap_p[1][0] + 4.85, ROW_Y - 0.22)
box("met1", PA_X + 0.12, ROW_Y - 0.45, PA_X + 0.38, ROW_Y + 0.5)

# ----------------------------------------------------------------------------
# Decoupling XCN
# ----------------------------------------------------------------------------
decap_n = mos(Frame(CN_X, ROW_Y), 10, 10, ["VSS", "VSS"], ["low"], "n")
box("met1", CN_X + 0.65, ROW_Y - 0.45, CN_X + 10.35, ROW_Y - 0.22)

# ----------------------------------------------------------------------------
# Wells and taps
# ----------------------------------------------------------------------------
PMOS_END = CP_X + 11
box("nwell", PA_X - 0.38, ROW_Y - 0.18, PMOS_END + 0.38, TAP_Y + 0.385)
tap(PA_X - 0.2, TAP_Y - 0.205, PMOS_END + 0.2, TAP_Y + 0.205, "n")
tap(CN_X, TAP_Y - 0.205, END, TAP_Y + 0.205, "p")
tap(0, SPLIT_Y - 0.205, END, SPLIT_Y + 0.205, "p")

# ----------------------------------------------------------------------------
# VSS
# ----------------------------------------------------------------------------
vline("met1", VSS_X, STACK_Y + 0.08, TAP_Y + 0.115)
hline("met1", SPLIT_Y, END - 0.5, VSS_X + 0.13, 0.23)
hline("met1", TAP_Y, END - 0.5, VSS_X + 0.13, 0.23)
for x in decap_n[0]["VSS"]:
    vline("met1", x, ROW_T, TAP_Y)

# ----------------------------------------------------------------------------
# VDD
# ----------------------------------------------------------------------------
vline("met1", diode[0]["VDD"][0], ROW_Y + 4, TAP_Y)
for x in decap_p[0]["VDD"]:
    vline("met1", x, ROW_T, TAP_Y)

# ----------------------------------------------------------------------------
# IBIAS, VCASN and VCASP
# ----------------------------------------------------------------------------
vline("met1", IBIAS_X, STACK_Y - 0.45, RES_Y + 0.32)

vline("met1", VCASN_X, SINK_Y - 0.45, ROW_Y - 0.22)
hline("met1", ROW_Y - 0.335, VCASN_X, CN_X + 1.0, 0.23)

vcasp_x = sink[0][0]["VCASP"][0]
via1(vcasp_x, SINK_Y + 0.21)
via1(vcasp_x, ROW_Y - 0.335)
vline("met2", vcasp_x, SINK_Y + 0.21, ROW_Y - 0.335, 0.32)

# ----------------------------------------------------------------------------
# Keep line sink
# ----------------------------------------------------------------------------
# Seventeen devices folded into six strips from VSS at the bottom to KL at
# the top left, one short strip and five of three. Left ends are joined on
# met1 and right ends on met2, as in the VCASP sink, and the gate bars
# reach VCASN on the right edge.
keep_chain = ["VSS"] + [f"NK{i}" for i in range(16, 0, -1)] + ["KL"]
keep_folds = [keep_chain[0:3], keep_chain[2:6][::-1], keep_chain[5:9],
              keep_chain[8:12][::-1], keep_chain[11:15], keep_chain[14:18][::-1]]
keep_sink = []
for k, terminals in enumerate(keep_folds):
    y = KSINK_Y + k * SINK_P
    x = 0 if len(terminals) == 4 else 15.5
    strip = mos(Frame(x, y), 0.42, 15, terminals, ["low"] * (len(terminals) - 1), "n")
    keep_sink.append(strip)
    box("met1", x + 0.65, y - 0.45, KCASN_X + 0.13, y - 0.22)

join_folds(keep_sink, keep_folds, KSINK_Y)

tap(0, KTAP_Y - 0.205, END, KTAP_Y + 0.205, "p")
vline("met1", keep_sink[0][0]["VSS"][0], KTAP_Y, KSINK_Y + 0.1)
vline("met1", VSS_X, TAP_Y, KTAP_Y + 0.115)
hline("met1", KTAP_Y, END - 0.5, VSS_X + 0.13, 0.23)

# VCASN is taken from the XCN bar over VSS on met2.
via1(CN_X + 0.8, ROW_Y - 0.335)
via1(KCASN_X, ROW_Y - 0.335)
hline("met2", ROW_Y - 0.335, CN_X + 0.8, KCASN_X, 0.32)
vline("met1", KCASN_X, ROW_Y - 0.335, KSINK_Y + 5 * SINK_P - 0.22)

kl_y = KSINK_Y + 5 * SINK_P
box("met1", KL_X - 0.13, kl_y + 0.05, 0.38, kl_y + 0.31)

# ----------------------------------------------------------------------------
# Keep well: line diode XKD
# ----------------------------------------------------------------------------
# The diode's drain is strapped to its gate bar, which runs on to the keep
# line on the left.
line_diode = mos(Frame(0, KD_Y), 0.42, 2, ["KL", "VDD"], ["low"], "p")
box("met1", KL_X - 0.13, KD_Y - 0.45, 2.2, KD_Y - 0.22)
box("met1", 0.12, KD_Y - 0.45, 0.38, KD_Y + 0.3)
vline("met1", line_diode[0]["VDD"][0], KNTAP_Y, KD_Y + 0.1)

# ----------------------------------------------------------------------------
# Keep well: decoupling XCK1 to XCK12
# ----------------------------------------------------------------------------
for k in range(3):
    y = CAP_Y + k * CAP_P
    decap_k = mos(Frame(0, y), 10, 12.5, ["VDD"] * 5, ["low"] * 4, "p", lvt=True)
    box("met1", KL_X - 0.13, y - 0.45, decap_k[1][-1] + 4.85, y - 0.22)
    for x in decap_k[0]["VDD"]:
        vline("met1", x, y + 10, y + 10.55)
    tap(0, y + 10.55 - 0.205, KVDD_X + 0.2, y + 10.55 + 0.205, "n")

KTOP_Y = CAP_Y + 2 * CAP_P + 10.55
vline("met1", KL_X, kl_y + 0.05, CAP_Y + 2 * CAP_P - 0.22)

# ----------------------------------------------------------------------------
# Keep well: taps and VDD
# ----------------------------------------------------------------------------
box("nwell", -0.5, KWELL_Y, KVDD_X + 0.5, KTOP_Y + 0.385)
tap(0, KNTAP_Y - 0.205, KVDD_X + 0.2, KNTAP_Y + 0.205, "n")
vline("met1", KVDD_X, KNTAP_Y, KTOP_Y)

# VDD reaches the keep well from the top taps of the bias on met2.
via1(0.3, TAP_Y)
via1(0.3, KNTAP_Y)
vline("met2", 0.3, TAP_Y, KNTAP_Y, 0.32)

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
port("IBIAS",   "met1", IBIAS_X - 0.13, STACK_Y + 0.5, IBIAS_X + 0.13, STACK_Y + 1.1)
port("VCASN",   "met1", CN_X - 2.0, ROW_Y - 0.45, CN_X - 1.4, ROW_Y - 0.22)
port("VCASP",   "met2", vcasp_x - 0.16, SINK_Y + 0.6, vcasp_x + 0.16, SINK_Y + 1.2)
port("KL",      "met1", KL_X - 0.13, KD_Y, KL_X + 0.13, KD_Y + 0.6)
port("VDD",     "met1", PA_X, TAP_Y - 0.115, PA_X + 0.6, TAP_Y + 0.115)
port("VSS",     "met1", 0.3, SPLIT_Y - 0.115, 0.9, SPLIT_Y + 0.115)

write(sys.argv[1])
