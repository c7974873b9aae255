# ============================================================================
# ambient_memory.py  Drawn single-channel macro from the leaves
# ============================================================================
import sys

from macro import BOTTOM, centre, edge_port, ground, side
from shapes import port, start, write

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
edge_port("IBIAS", "met1", nodes["IBIAS"])
edge_port("VSS",   "met3", nodes["VSS_PORT"])
edge_port("TRACK", "met3", nodes["TRACK"])
edge_port("READ",  "met3", nodes["READ"])
edge_port("KEEP",  "met3", nodes["KEEP"])
edge_port("VDD",   "met3", channel["VDD"])
edge_port("IN",    "met3", channel["IN"])
out = channel["OUT"]
port("OUT", "met2", out.x - 0.3, out.y - 0.15, out.x + 0.3, out.y + 0.15)

write(sys.argv[1])
