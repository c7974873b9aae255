# ============================================================================
# ambient_pair.py  Drawn pseudo-differential pair macro from the leaves
# ============================================================================
import sys

from macro import centre, edge_port, ground, side
from shapes import port, start, write

start("ambient_pair")

# ----------------------------------------------------------------------------
# Leaves and straps
# ----------------------------------------------------------------------------
# Core B is drawn as in the single channel and core A is its mirror image
# about the axis, so every strap from the drivers has the same length to
# both cores.
nodes = centre()
channel_b = side(1, nodes)
channel_a = side(-1, nodes)
ground(nodes)

for net in sorted(channel_b["lengths"]):
    print(f"{net:8s} strap from the axis  A {channel_a['lengths'][net]:7.2f} um"
          f"  B {channel_b['lengths'][net]:7.2f} um")

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
edge_port("IBIAS", "met1", nodes["IBIAS"])
edge_port("VSS",   "met3", nodes["VSS_PORT"])
edge_port("TRACK", "met3", nodes["TRACK"])
edge_port("READ",  "met3", nodes["READ"])
edge_port("KEEP",  "met3", nodes["KEEP"])
edge_port("VDD",   "met3", channel_b["VDD"])
edge_port("IN_A",  "met3", channel_a["IN"])
edge_port("IN_B",  "met3", channel_b["IN"])
for name, channel in (("OUT_A", channel_a), ("OUT_B", channel_b)):
    out = channel["OUT"]
    port(name, "met2", out.x - 0.3, out.y - 0.15, out.x + 0.3, out.y + 0.15)

write(sys.argv[1])
