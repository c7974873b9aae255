# ============================================================================
# shapes.py  Drawing primitives of the analog blocks' layout scripts
# ============================================================================
# Each block's script draws its own cell with these: boxes on the kit's
# layers, vias, contact columns, taps, MOS strips and port labels. Sizes are
# those of the kit's design rules (sky130 periphery rules).
import math

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "npc":     (95, 20),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "rpm":     (86, 20),
    "lvtn":    (125, 44),
}
LABEL = 5
PIN   = 16

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
top = None


def start(name):
    """Makes the one top cell that the shapes below are drawn into."""
    global top
    top = layout.create_cell(name)
    return top


def label(name, layer, x, y):
    """A text alone, for an inner net that a bench probes."""
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, LABEL)).insert(db.Text(name, db.Trans(db.Vector(nm(x), nm(y)))))


def write(path):
    layout.write(path)


# ----------------------------------------------------------------------------
# Placed cells
# ----------------------------------------------------------------------------
class Placed:
    """A leaf read from its GDS and placed in the top cell, with its pins."""

    read = {}

    def __init__(self, path, x, y, mirrored=False):
        if path not in Placed.read:
            before = {cell.cell_index() for cell in layout.each_cell()}
            layout.read(path)
            leaves = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
            if len(leaves) != 1:
                raise SystemExit(f"{path}: expected one top cell, found {len(leaves)}")
            Placed.read[path] = leaves[0]
        self.cell = Placed.read[path]
        rotation = db.DTrans.M90 if mirrored else db.DTrans.R0
        self.trans = db.DTrans(rotation, db.DVector(x, y))
        top.insert(db.DCellInstArray(self.cell.cell_index(), self.trans))
        self.box = self.trans * self.cell.dbbox()

    def pin(self, name):
        """Centre of the pin box that holds the label NAME, in the top cell."""
        for layer, (number, _) in LAYERS.items():
            texts = layout.find_layer(number, LABEL)
            pins = layout.find_layer(number, PIN)
            if texts is None or pins is None:
                continue
            for text in self.cell.shapes(texts).each():
                if not text.is_text() or text.text_string != name:
                    continue
                point = db.DPoint(text.dtext.x, text.dtext.y)
                for shape in self.cell.shapes(pins).each():
                    if shape.dbbox().contains(point):
                        return layer, self.trans * shape.dbbox().center()
        raise SystemExit(f"{self.cell.name}: no pin {name}")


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
    """Local u runs along the strip and v across it. Turned, x and y swap."""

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


def via3(x, y):
    box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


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
    """One diffusion strip, with a gate between each pair of terminals.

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
