# ============================================================================
# ambient_memory.py  Drawn single-channel macro from the leaves
# ============================================================================
import sys

from macro import centre, edge_port, ground, output_port, shared_ports, side
from shapes import start, write

start("ambient_memory")

# ----------------------------------------------------------------------------
# Leaves and straps
# ----------------------------------------------------------------------------
nodes = centre()
channel = side(1, nodes)
ground(nodes)

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
shared_ports(nodes, channel)
edge_port("IN", "met3", channel["IN"])
output_port("OUT", channel)

write(sys.argv[1])
