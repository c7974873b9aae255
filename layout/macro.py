# ============================================================================
# macro.py  Placement and straps shared by the two macros
# ============================================================================
import shapes
from shapes import Placed, box, hline, port, vline

GDS = "build/gds/{}.gds"

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# The bias and drivers sit on the axis x = 0 with a core on one side or
# both. Each side has a channel of met3 tracks between the bias and its
# core, and met4 runs across; no leaf draws met3 there or any met4.
BIAS_X    = -26.085          # bias centred on the axis
DRIVERS_X = -3.85            # drivers centred on the axis
DRIVERS_Y = 72.0
PITCH     = 0.9
TRACKS    = ("READ_B", "READ_S", "KEEP_B", "KL", "VCASN", "VCASP", "TRACK_B", "TRACK_S", "VDD")
TRACK_0   = 28.4
TRACK     = {net: TRACK_0 + k * PITCH for k, net in enumerate(TRACKS)}
CORE_EDGE = TRACK["VDD"] + PITCH
CORE_X    = CORE_EDGE + 66.36    # core origin, its left edge on CORE_EDGE
KEEP_DX   = -62.0            # keep-alive sources in the core's free corner
KEEP_DY   = 4.0
BOTTOM    = -5.0             # macro's lower edge, where the inputs are
KEEP_LINE_Y = 19.6           # KL taken between two facing KL bars of the sources

# Levels of the met4 runs
READ_S_Y  = -1.0             # under the core
READ_B_Y  = -2.0
VSS_Y     = -3.0
SPLIT_Y   = {"READ_S": 69.8, "TRACK_S": 70.6, "TRACK_B": 77.0, "READ_B": 77.8, "KEEP_B": 78.6}
INPUT_Y   = 68.9             # TRACK, READ and KEEP turn down to the edge
DRIVERS_VDD_Y = 75.655


def on_grid(value):
    return round(value * 200) / 200


# Pin centres from the leaves fall between grid points, and a cut whose
# edges round apart grows past its fixed size, so every cut is centred on
# the 5 nm grid first.
def via1(x, y):
    shapes.via1(on_grid(x), on_grid(y))


def via2(x, y):
    shapes.via2(on_grid(x), on_grid(y))


def via3(x, y):
    shapes.via3(on_grid(x), on_grid(y))


def metal4(y, x1, x2):
    hline("met4", y, x1, x2, 0.4)


def metal3(x, y1, y2):
    vline("met3", x, y1, y2, 0.4)


def up_to_4(x, y):
    via2(x, y)
    via3(x, y)


def land(x, y, wide):
    """A via1 on a narrow met1 strap of a leaf, its met1 pad kept slim."""
    x, y = on_grid(x), on_grid(y)
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    if wide:
        box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    else:
        box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


# ----------------------------------------------------------------------------
# Bias and drivers on the axis
# ----------------------------------------------------------------------------
def centre():
    bias = Placed(GDS.format("cascode_bias"), BIAS_X, 0)
    drivers = Placed(GDS.format("switch_drivers"), DRIVERS_X, DRIVERS_Y)
    nodes = {}

    # Bias lines, each lifted to met4
    _, vcasp = bias.pin("VCASP")
    up_to_4(vcasp.x, vcasp.y)
    nodes["VCASP"] = (vcasp.x, vcasp.y)

    _, vcasn = bias.pin("VCASN")
    x = vcasn.x + 7.7          # on the met2 run to the keep line sink
    up_to_4(x, vcasn.y)
    nodes["VCASN"] = (x, vcasn.y)

    _, keep_line = bias.pin("KL")
    via1(keep_line.x, keep_line.y)
    up_to_4(keep_line.x, keep_line.y)
    nodes["KL"] = (keep_line.x, keep_line.y)

    _, vdd = bias.pin("VDD")
    x = vdd.x - 0.3            # on the bias's own VDD via to the keep well
    up_to_4(x, vdd.y)
    nodes["VDD"] = (x, vdd.y)

    _, vss = bias.pin("VSS")
    via1(vss.x, vss.y)
    via2(vss.x, vss.y)
    metal3(vss.x, VSS_Y, vss.y)
    via3(vss.x, VSS_Y)
    nodes["VSS"] = [vss.x]

    _, ibias = bias.pin("IBIAS")
    vline("met1", ibias.x, BOTTOM, ibias.y)
    nodes["IBIAS"] = ibias.x

    # Driver outputs, each joined on the axis so that both sides match
    for net in ("TRACK_S", "READ_S", "TRACK_B", "READ_B", "KEEP_B"):
        _, point = drivers.pin(net)
        if net in ("TRACK_B", "READ_B"):
            x = point.x - 0.6825  # on the first inverter's output column
        else:
            x = point.x
        y = point.y
        land(x, y, False)
        level = SPLIT_Y[net]
        vline("met2", x, min(y, level), max(y, level), 0.32)
        via2(x, level)
        hline("met3", level, min(x, 0), max(x, 0), 0.4)
        via3(0, level)

    # Driver inputs, down to the edge
    for net in ("TRACK", "READ", "KEEP"):
        _, point = drivers.pin(net)
        y = point.y - 0.015
        land(point.x, y, True)
        vline("met2", point.x, INPUT_Y, y, 0.32)
        via2(point.x, INPUT_Y)
        metal3(point.x, BOTTOM, INPUT_Y)
        nodes[net] = point.x

    # Driver supplies, taken out past the cell's ends
    _, vss = drivers.pin("VSS")
    x = drivers.box.left - 1.2
    hline("met1", vss.y, x - 0.16, vss.x, 0.23)
    land(x, vss.y, True)
    via2(x, vss.y)
    metal3(x, BOTTOM, vss.y)
    via3(x, VSS_Y)
    nodes["VSS"].append(x)
    nodes["VSS_PORT"] = x

    _, vdd = drivers.pin("VDD")
    x = drivers.box.right + 1.0
    hline("met1", vdd.y, vdd.x, x + 0.16, 0.23)
    land(x, vdd.y, True)
    up_to_4(x, vdd.y)
    nodes["DRIVERS_VDD"] = (x, vdd.y)
    return nodes


# ----------------------------------------------------------------------------
# One side: core, keep-alive sources and their straps
# ----------------------------------------------------------------------------
def side(sign, nodes):
    """Draws the core on the right (sign 1) or mirrored on the left (-1)."""
    def X(x):
        return sign * x

    core = Placed(GDS.format("memory_core"), X(CORE_X), 0, mirrored=sign < 0)
    keep = Placed(GDS.format("keepalive_source"), X(CORE_X + KEEP_DX), KEEP_DY, mirrored=sign < 0)
    track = {net: X(x) for net, x in TRACK.items()}
    lengths = {}

    # Core pins on its near edge, joined to the tracks by met2 stubs
    pin_y = {}
    for net, source in (("VCASN", "VCASN"), ("VCASP", "VCASP"), ("TRACK", "TRACK_S"),
                        ("TRACK_B", "TRACK_B"), ("VDD", "VDD")):
        _, point = core.pin(net)
        hline("met2", point.y, min(point.x, track[source]) - 0.2, max(point.x, track[source]) + 0.2, 0.3)
        via2(track[source], point.y)
        pin_y[source] = point.y

    # Bias lines and driver outputs along the tracks
    runs = {
        "VCASP":   (nodes["VCASP"][1], pin_y["VCASP"]),
        "VCASN":   (nodes["VCASN"][1], pin_y["VCASN"]),
        "KL":      (KEEP_LINE_Y, nodes["KL"][1]),
        "TRACK_S": (pin_y["TRACK_S"], SPLIT_Y["TRACK_S"]),
        "TRACK_B": (pin_y["TRACK_B"], SPLIT_Y["TRACK_B"]),
        "READ_S":  (READ_S_Y, SPLIT_Y["READ_S"]),
        "READ_B":  (READ_B_Y, SPLIT_Y["READ_B"]),
        "KEEP_B":  (keep.pin("KEEP_B")[1].y, SPLIT_Y["KEEP_B"]),
        "VDD":     (BOTTOM, DRIVERS_VDD_Y),
    }
    for net, (low, high) in runs.items():
        metal3(track[net], low, high)

    for net in ("VCASP", "VCASN", "KL"):
        x, y = nodes[net]
        metal4(y, min(x, track[net]) - 0.2, max(x, track[net]) + 0.2)
        via3(track[net], y)

    for net in ("TRACK_S", "TRACK_B", "READ_S", "READ_B", "KEEP_B"):
        y = SPLIT_Y[net]
        metal4(y, min(0, track[net]) - 0.2, max(0, track[net]) + 0.2)
        via3(track[net], y)

    x, y = nodes["VDD"]
    metal4(y, min(x, track["VDD"]) - 0.2, max(x, track["VDD"]) + 0.2)
    via3(track["VDD"], y)
    x, y = nodes["DRIVERS_VDD"]
    metal4(y, min(x, track["VDD"]) - 0.2, max(x, track["VDD"]) + 0.2)
    via3(track["VDD"], y)

    # Read drives under the core
    for net, pin, level in (("READ_S", "READ", READ_S_Y), ("READ_B", "READ_B", READ_B_Y)):
        _, point = core.pin(pin)
        metal3(point.x, level, 0.6)
        via3(point.x, level)
        metal4(level, min(point.x, track[net]) - 0.2, max(point.x, track[net]) + 0.2)
        via3(track[net], level)
        lengths[net] = abs(track[net]) + (SPLIT_Y[net] - level) + abs(point.x - track[net]) + (0.6 - level)
    for net in ("TRACK_S", "TRACK_B"):
        lengths[net] = abs(track[net]) + (SPLIT_Y[net] - pin_y[net]) + abs(X(CORE_EDGE) - track[net])

    # Ground under the core
    _, vss = core.pin("VSS")
    via1(vss.x, vss.y)
    via2(vss.x, vss.y)
    metal3(vss.x, VSS_Y, vss.y)
    via3(vss.x, VSS_Y)
    nodes["VSS"].append(vss.x)

    # Keep-alive sources
    _, point = keep.pin("IN")
    _, core_in = core.pin("IN")
    vline("met2", point.x, core_in.y - 0.15, point.y, 0.32)

    _, point = keep.pin("VCASP")
    via1(point.x, point.y)
    up_to_4(point.x, point.y)
    metal4(point.y, min(point.x, track["VCASP"]) - 0.2, max(point.x, track["VCASP"]) + 0.2)
    via3(track["VCASP"], point.y)

    _, point = keep.pin("KEEP_B")
    via1(point.x, point.y)
    up_to_4(point.x, point.y)
    metal4(point.y, min(point.x, track["KEEP_B"]) - 0.2, max(point.x, track["KEEP_B"]) + 0.2)
    via3(track["KEEP_B"], point.y)

    _, point = keep.pin("KL")
    y = KEEP_LINE_Y
    land(point.x, y, False)
    up_to_4(point.x, y)
    metal4(y, min(point.x, track["KL"]) - 0.2, max(point.x, track["KL"]) + 0.2)
    via3(track["KL"], y)

    _, point = keep.pin("VDD")
    via1(point.x, point.y)
    up_to_4(point.x, point.y)
    metal4(point.y, min(point.x, track["VDD"]) - 0.2, max(point.x, track["VDD"]) + 0.2)
    via3(track["VDD"], point.y)

    # Input dropped to the lower edge
    x = X(CORE_EDGE + 2.5)
    via2(x, core_in.y)
    metal3(x, BOTTOM, core_in.y)

    _, out = core.pin("OUT")
    return {"IN": x, "OUT": out, "VDD": track["VDD"], "core": core, "lengths": lengths}


def ground(nodes):
    metal4(VSS_Y, min(nodes["VSS"]) - 0.2, max(nodes["VSS"]) + 0.2)


def edge_port(name, layer, x):
    width = 0.13 if layer == "met1" else 0.2
    port(name, layer, x - width, BOTTOM, x + width, BOTTOM + 0.6)


def shared_ports(nodes, channel):
    """Ports that both macros hold once, on the lower edge."""
    edge_port("IBIAS", "met1", nodes["IBIAS"])
    edge_port("VSS",   "met3", nodes["VSS_PORT"])
    edge_port("TRACK", "met3", nodes["TRACK"])
    edge_port("READ",  "met3", nodes["READ"])
    edge_port("KEEP",  "met3", nodes["KEEP"])
    edge_port("VDD",   "met3", channel["VDD"])


def output_port(name, channel):
    """OUT on the core's outer edge."""
    out = channel["OUT"]
    port(name, "met2", out.x - 0.3, out.y - 0.15, out.x + 0.3, out.y + 0.15)
