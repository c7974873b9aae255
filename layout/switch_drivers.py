# ============================================================================
# switch_drivers.py  Drawn phase-switch drivers as one leaf cell
# ============================================================================
import sys

from shapes import Frame, box, mos, port, start, tap, vline, write

start("switch_drivers")

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The source-drain lengths differ by the gate lengths' difference, so both
# rows have one pitch. With the PMOS frame 0.1 um to the right, every gate
# and column of the two rows lines up.
NMOS_SD  = 0.75
PMOS_SD  = 0.55
NMOS_W   = 0.42
PMOS_W   = 1.0
PAIR_X   = (0.0, 2.85)
KEEP_X   = 5.7
VSS_Y    = 0.0
NMOS_Y   = 0.7
PMOS_Y   = NMOS_Y + 1.46     # input strap and first output strap 0.14 apart
VDD_Y    = PMOS_Y + PMOS_W + 0.29
TAP_H    = 0.41
RIGHT    = KEEP_X + 2.0      # taps run past the supply column

# ----------------------------------------------------------------------------
# Inverter pairs
# ----------------------------------------------------------------------------
# Each pair shares its supply column. The first gate's head sits on the
# NMOS side and the second's on the PMOS side, so that the first output's
# strap passes over the first head in met1.
pairs = (("TRACK", "TRACK_B", "TRACK_S"), ("READ", "READ_B", "READ_S"))
for x, (net_in, net_mid, net_out) in zip(PAIR_X, pairs):
    nmos = mos(Frame(x, NMOS_Y), NMOS_W, 0.15, [net_mid, "VSS", net_out],
               ["high", ""], "n", sd=NMOS_SD)
    pmos = mos(Frame(x + 0.1, PMOS_Y), PMOS_W, 0.35, [net_mid, "VDD", net_out],
               ["", "low"], "p", sd=PMOS_SD)
    (mid_x,), (vss_x,), (out_x,) = nmos[0][net_mid], nmos[0]["VSS"], nmos[0][net_out]
    first, second = nmos[1]
    vdd_x = pmos[0]["VDD"][0]

    # Gate poly joined across the rows
    top_n = NMOS_Y + NMOS_W
    box("poly", first - 0.075, top_n, first + 0.075, PMOS_Y)
    box("poly", second - 0.075, top_n, second + 0.075, PMOS_Y)

    # Outputs
    vline("met1", mid_x, top_n - 0.1, PMOS_Y + 0.1)
    vline("met1", out_x, top_n - 0.1, PMOS_Y + 0.1)

    # Input strap on the first head
    in_low, in_high = top_n + 0.22, top_n + 0.45
    box("met1", first - 0.145, in_low, out_x - 0.29, in_high)

    # First output to the second gate
    strap_low, strap_high = PMOS_Y - 0.45, PMOS_Y - 0.22
    box("met1", mid_x - 0.13, strap_low, second + 0.145, strap_high)

    # Supplies
    vline("met1", vss_x, VSS_Y + 0.2, NMOS_Y + 0.1)
    vline("met1", vdd_x, PMOS_Y + PMOS_W - 0.1, VDD_Y + 0.2)

    # Ports
    port(net_in, "met1", first - 0.145, in_low, out_x - 0.29, in_high)
    port(net_mid, "met1", mid_x - 0.13, strap_low, second + 0.145, strap_high)
    port(net_out, "met1", out_x - 0.13, in_low, out_x + 0.13, strap_high)

# ----------------------------------------------------------------------------
# Keep-alive inverter
# ----------------------------------------------------------------------------
# One inverter drawn as the first of a pair, its input strap reaching over
# the supply column.
nmos = mos(Frame(KEEP_X, NMOS_Y), NMOS_W, 0.15, ["KEEP_B", "VSS"], ["high"], "n", sd=NMOS_SD)
pmos = mos(Frame(KEEP_X + 0.1, PMOS_Y), PMOS_W, 0.35, ["KEEP_B", "VDD"], [""], "p", sd=PMOS_SD)
(out_x,), (vss_x,) = nmos[0]["KEEP_B"], nmos[0]["VSS"]
(gate,) = nmos[1]
vdd_x = pmos[0]["VDD"][0]
top_n = NMOS_Y + NMOS_W
box("poly", gate - 0.075, top_n, gate + 0.075, PMOS_Y)
vline("met1", out_x, top_n - 0.1, PMOS_Y + 0.1)
in_low, in_high = top_n + 0.22, top_n + 0.45
box("met1", gate - 0.145, in_low, vss_x + 0.13, in_high)
vline("met1", vss_x, VSS_Y + 0.2, NMOS_Y + 0.1)
vline("met1", vdd_x, PMOS_Y + PMOS_W - 0.1, VDD_Y + 0.2)
port("KEEP", "met1", gate - 0.145, in_low, vss_x + 0.13, in_high)
port("KEEP_B", "met1", out_x - 0.13, in_low, out_x + 0.13, PMOS_Y - 0.22)

# ----------------------------------------------------------------------------
# Implants, well and taps
# ----------------------------------------------------------------------------
# The implants run on between the pairs, whose own ends would be 0.05 um apart.
box("nsdm", -0.125, NMOS_Y - 0.125, RIGHT + 0.125, NMOS_Y + NMOS_W + 0.125)
box("psdm", -0.025, PMOS_Y - 0.125, RIGHT + 0.025, PMOS_Y + PMOS_W + 0.125)
box("nwell", -0.2, PMOS_Y - 0.5, RIGHT + 0.2, VDD_Y + TAP_H + 0.2)
tap(0.1, VDD_Y, RIGHT - 0.1, VDD_Y + TAP_H, "n")
tap(0.1, VSS_Y, RIGHT - 0.1, VSS_Y + TAP_H, "p")

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
port("VDD", "met1", 0.3, VDD_Y + 0.09, 0.9, VDD_Y + 0.32)
port("VSS", "met1", 0.3, VSS_Y + 0.09, 0.9, VSS_Y + 0.32)

write(sys.argv[1])
