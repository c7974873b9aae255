# ============================================================================
# ambient_pair.py  Drawn pseudo-differential pair macro from the leaves
# ============================================================================
import sys

from macro import centre, edge_port, ground, output_port, shared_ports, side
from shapes import start, write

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
shared_ports(nodes, channel_b)
edge_port("IN_A", "met3", channel_a["IN"])
edge_port("IN_B", "met3", channel_b["IN"])
output_port("OUT_A", channel_a)
output_port("OUT_B", channel_b)

write(sys.argv[1])
