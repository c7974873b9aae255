# ============================================================================
# keepalive_source.py  Drawn keep-alive sources of one input
# ============================================================================
import sys

from shapes import Frame, box, hline, label, mos, port, start, tap, via1, vline, write

start("keepalive_source")

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
NTAP_Y   = 0.5               # VDD taps, bottom of the well
SWITCH_Y = NTAP_Y + 1.0      # XKS and XPK
SOURCE_Y = SWITCH_Y + 4.0    # XKH1 to XKH100, ten strips
SOURCE_P = 1.8
SOURCES  = 10                # gates a strip
STRIPS   = 10
SOURCE_T = SOURCE_Y + (STRIPS - 1) * SOURCE_P
TOP_Y    = SOURCE_T + 1.6    # VDD taps, top of the well
KS_X     = 5.0
KL_X     = -1.2              # keep line, met1
KSUP_X   = -2.2              # KS, met2
KD_X     = 26.5              # KD, met2, above the IN port
IN_X     = KD_X              # IN, met2, where the macro meets it
CASCODE_X = 22.5             # XKC, its KD column under that of the sources
PK_X     = 27.6
VCASP_X  = 30.0              # VCASP, met1 over XPK's gate
VDD_X    = 37.6              # VDD between the taps, met1

# ----------------------------------------------------------------------------
# Keep-alive switch XKS
# ----------------------------------------------------------------------------
# Four 2.5 um fingers with KEEP_B on their heads above. The KS columns go
# left on met2 to the column that feeds the sources.
switch = mos(Frame(KS_X, SWITCH_Y), 2.5, 0.35, ["VDD", "KS", "VDD", "KS", "VDD"], ["high"] * 4, "p")
keep_b_y = SWITCH_Y + 2.5 + 0.335
hline("met1", keep_b_y, switch[1][0] - 0.145, switch[1][-1] + 0.145, 0.23)
for x in switch[0]["VDD"]:
    vline("met1", x, NTAP_Y, SWITCH_Y + 0.1)
ks_y = SWITCH_Y + 1.25
for x in switch[0]["KS"]:
    via1(x, ks_y)
hline("met2", ks_y, KSUP_X - 0.16, switch[0]["KS"][-1] + 0.16, 0.32)

# ----------------------------------------------------------------------------
# Low keep-alive XPK
# ----------------------------------------------------------------------------
# The gate head faces up, clear of the taps, and its bar is the VCASP port.
low_keep = mos(Frame(PK_X, SWITCH_Y), 4, 8, ["IN", "VDD"], ["high"], "p")
(pk_in_x,), (pk_vdd_x,) = low_keep[0]["IN"], low_keep[0]["VDD"]
vcasp_y = SWITCH_Y + 4 + 0.335
vline("met1", pk_vdd_x, NTAP_Y, SWITCH_Y + 0.1)
in_y = SWITCH_Y + 2.0
via1(pk_in_x, in_y)
hline("met2", in_y, IN_X - 0.16, pk_in_x + 0.16, 0.32)

# ----------------------------------------------------------------------------
# Keep-alive cascode XKC
# ----------------------------------------------------------------------------
# The gate head faces down, and VCASP runs under XPK and up across its
# gate to XPK's head, so no IN wiring passes near the keep line.
cascode = mos(Frame(CASCODE_X, SWITCH_Y), 2, 0.5, ["KD", "IN"], ["low"], "p", lvt=True)
(kc_kd_x,), (kc_in_x,) = cascode[0]["KD"], cascode[0]["IN"]
via1(kc_in_x, in_y)
hline("met2", in_y, kc_in_x - 0.16, IN_X + 0.16, 0.32)
vcasp_low = SWITCH_Y - 0.335
hline("met1", vcasp_low, cascode[1][0] - 0.2, VCASP_X + 0.13, 0.23)
vline("met1", VCASP_X, vcasp_low - 0.115, vcasp_y + 0.115)
kd_low = SWITCH_Y + 1.0
via1(kc_kd_x, kd_low)

# ----------------------------------------------------------------------------
# High keep-alive sources XKH1 to XKH100
# ----------------------------------------------------------------------------
# Ten gates a strip between alternate KS and KD columns, with the KL bar
# on one side of each strip and KD and KS joined on the other. Every
# second strip is mirrored, so that KD buses face KD buses and KL bars
# face KL bars. The KS bus lies over the KD bus, because KS steps by
# about 0.4 V at a change of setting.
for k in range(STRIPS):
    y = SOURCE_Y + k * SOURCE_P
    flip = k % 2 == 1
    frame = Frame(0, y)

    def band(low, high):
        # A band given for a strip whose gate heads face down, placed on
        # this strip's own side
        return (y + 0.42 - high, y + 0.42 - low) if flip else (y + low, y + high)

    strip = mos(frame, 0.42, 2, ["KS", "KD"] * (SOURCES // 2) + ["KS"], ["high" if flip else "low"] * SOURCES, "p")
    bar = band(-0.45, -0.22)
    box("met1", KL_X - 0.13, bar[0], strip[1][-1] + 0.9, bar[1])
    column = band(0.3, 0.93)
    for x in strip[0]["KD"]:
        box("met1", x - 0.13, column[0], x + 0.13, column[1])
    bus = band(0.7, 0.93)
    box("met1", strip[0]["KD"][0] - 0.13, bus[0], KD_X + 0.16, bus[1])
    via1(KD_X, (bus[0] + bus[1]) / 2)
    if k == 0:
        kd_high = y + 0.21
        via1(kc_kd_x, kd_high)
        vline("met2", kc_kd_x, kd_low, kd_high, 0.32)
        kd_bottom = (bus[0] + bus[1]) / 2 - 0.16
    riser = band(0.21, 0.96)
    for x in strip[0]["KS"]:
        via1(x, y + 0.21)
        box("met2", x - 0.16, riser[0], x + 0.16, riser[1])
    supply = band(0.66, 0.96)
    box("met2", KSUP_X - 0.16, supply[0], strip[0]["KS"][-1] + 0.16, supply[1])

last = SOURCE_T + (0.87 if STRIPS % 2 == 0 else -0.22)
vline("met2", KSUP_X, ks_y - 0.16, SOURCE_T + 0.96, 0.32)
vline("met2", KD_X, kd_bottom, SOURCE_T + 0.815 + 0.16, 0.32)
vline("met2", IN_X, in_y - 0.16, SWITCH_Y + 3.0, 0.32)
vline("met1", KL_X, SOURCE_Y - 0.45, last)

# ----------------------------------------------------------------------------
# Well and VDD
# ----------------------------------------------------------------------------
box("nwell", -0.5, NTAP_Y - 0.5, VDD_X + 0.5, TOP_Y + 0.385)
tap(0, NTAP_Y - 0.205, VDD_X + 0.2, NTAP_Y + 0.205, "n")
tap(0, TOP_Y - 0.205, VDD_X + 0.2, TOP_Y + 0.205, "n")
vline("met1", VDD_X, NTAP_Y - 0.115, TOP_Y + 0.115)
for y in (NTAP_Y, TOP_Y):
    hline("met1", y, VDD_X - 1.0, VDD_X, 0.23)

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
label("KD", "met2", KD_X, kd_bottom + 0.6)
port("IN",     "met2", IN_X - 0.16, SWITCH_Y + 2.4, IN_X + 0.16, SWITCH_Y + 3.0)
port("KL",     "met1", KL_X - 0.13, SOURCE_Y, KL_X + 0.13, SOURCE_Y + 0.6)
port("VCASP",  "met1", pk_in_x + 1.0, vcasp_y - 0.085, pk_in_x + 1.6, vcasp_y + 0.085)
port("KEEP_B", "met1", switch[1][0], keep_b_y - 0.115, switch[1][0] + 0.6, keep_b_y + 0.115)
port("VDD",    "met1", VDD_X - 0.13, NTAP_Y + 0.5, VDD_X + 0.13, NTAP_Y + 1.1)

write(sys.argv[1])
