# ============================================================================
# netlists.py  Core netlist reading and hold decks for the records
# ============================================================================
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
CORE   = "memory_core"
MACRO  = "ambient_memory"
INNER  = "xcore_"
NET    = "g"
SUPPLY = "vdd"
MOS    = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$",
                    re.IGNORECASE)
SCALE  = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9}

# Hold measures
# The held current is the mean over the WINDOW that ends the hold, and the
# drift of G is taken from SETTLED after the sampling edge, once the
# injection step has settled.
WINDOW  = 2e-6
SETTLED = 5e-6


class NetlistError(Exception):
    pass


# Where the core's devices and G sit in a deck that instantiates the top
# cell as XDUT. A netlist of the leaves keeps the core as a subcircuit,
# while the drawn macro is extracted flat with the core's nets renamed
# xcore_<net>, and it is itself the top cell.
@dataclass(frozen=True)
class Scope:
    devices: str
    g: str
    top_cell: bool


LEAVES = Scope("xdut.xcore", "xdut.xcore.g", True)
FLAT   = Scope("xdut", "xdut.xcore_g", False)


# ----------------------------------------------------------------------------
# Numbers and logs
# ----------------------------------------------------------------------------
def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


def read_figures(text, names, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            try:
                value = spice_number(match.group(2))
            except NetlistError:
                raise NetlistError(f"{source}: {name} does not parse: {line.strip()!r}") from None
            if name in figures:
                raise NetlistError(f"{source}: {name} is printed twice")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise NetlistError(f"{source}: no value for {', '.join(missing)}")
    return figures


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines()
            if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)]


def run_ngspice(folder, name, names):
    deck, log = f"{name}.sp", Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise NetlistError(f"{log}: ngspice exited with {status}")
    errors = ngspice_errors(text)
    if errors:
        raise NetlistError(f"{log}: {errors[0]}")
    return read_figures(text, names, log)


# ----------------------------------------------------------------------------
# Core netlist
# ----------------------------------------------------------------------------
def core_lines(text, source):
    # A schematic core holds instances of the blocks that the drawn core
    # merges, and they are flattened into it, so both netlists read alike.
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == CORE:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                cells = subcircuits(text.splitlines())
                return [joined_lines(lines)[0], *flatten(cells, CORE), lines[-1]]
    raise NetlistError(f"{source}: no complete .subckt {CORE}")


def macro_lines(text, source):
    # The macro's statements with the core's nets named as in the core's own
    # netlist, so that G and the switch's far side are found alike
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == MACRO:
            inside = True
        if inside:
            lines.append(re.sub(rf"(?i)(?<![\w.]){INNER}(\w)", r"\1", line))
            if words and words[0].lower() == ".ends":
                return lines
    raise NetlistError(f"{source}: no complete .subckt {MACRO}")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror or error}") from None


def scope_in(text):
    return LEAVES if re.search(rf"(?im)^\.subckt\s+{CORE}\s", text) else FLAT


def scope_of(path):
    return scope_in(read_text(path))


def read_core(path):
    text = read_text(path)
    if scope_in(text) is LEAVES:
        return core_lines(text, path)
    return macro_lines(text, path)


def joined_lines(lines):
    joined = []
    for line in lines:
        words = line.split()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif words and not words[0].startswith("*"):
            joined.append(line)
    return joined


def statements(lines):
    # Continuation lines are joined, and comments and the .subckt and .ends
    # lines are dropped.
    return [line for line in joined_lines(lines) if not line.lstrip().startswith(".")]


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------
def subcircuits(lines):
    # Ports and statements of every .subckt of a netlist, by lower-case name
    cells, body = {}, None
    for statement in joined_lines(lines):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            body = []
            ports = [word.lower() for word in words[2:] if "=" not in word]
            cells[words[1].lower()] = (ports, body)
        elif keyword == ".ends":
            body = None
        elif body is not None and not keyword.startswith("."):
            body.append(statement)
    return cells


def flatten(cells, name, prefix="", nodes=None, depth=0):
    # Instances of cells of the same netlist are replaced by their own
    # statements. Inner names and nets take the instance path as ngspice
    # names them (xmemory.xm3_1, xmemory.s3), so that probe() reaches the
    # device. Statements of the top cell are kept as written.
    if depth > len(cells):
        raise NetlistError(f".subckt {name} instantiates itself")
    ports, body = cells[name]
    if nodes is not None and len(nodes) != len(ports):
        raise NetlistError(f"{prefix.rstrip('.')} has {len(nodes)} nodes, "
                           f".subckt {name} has {len(ports)} ports")
    mapping = dict(zip(ports, nodes if nodes is not None else ports))

    def net(node):
        node = node.lower()
        return mapping.get(node, node if node == "0" else prefix + node)

    found = []
    for statement in body:
        words = statement.split()
        positional = [word for word in words if "=" not in word]
        options = [word for word in words if "=" in word]
        kind = positional[0][0].lower()
        if kind == "x" and positional[-1].lower() in cells:
            found += flatten(cells, positional[-1].lower(), f"{prefix}{positional[0].lower()}.",
                             [net(node) for node in positional[1:-1]], depth + 1)
            continue
        if not prefix:
            found.append(statement)
            continue
        if kind == "x":
            count = len(positional) - 2
        elif kind in "cr":
            count = 2
        else:
            raise NetlistError(f"{prefix}{positional[0]}: a {kind} element can't be flattened")
        found.append(" ".join([prefix + positional[0].lower(),
                               *(net(node) for node in positional[1:count + 1]),
                               *positional[count + 1:], *options]))
    return found


def core_statements(text, source):
    return statements(core_lines(text, source))


def on_net(node):
    # Pieces of G from an extraction with resistance are named g__1, g__2
    node = node.lower()
    return node == NET or node.startswith(NET + "__")


def devices(found):
    mos = []
    for statement in found:
        words = [word for word in statement.split() if "=" not in word]
        if words[0][0].lower() != "x" or not MOS.fullmatch(words[-1]):
            continue
        if len(words) != 6:
            raise NetlistError(f"{words[0]} has {len(words) - 2} nodes, a MOS has 4")
        drain, gate, source, body = (node.lower() for node in words[1:5])
        mos.append({"name": words[0].lower(), "model": words[-1].lower(),
                    "kind": MOS.fullmatch(words[-1]).group(1).lower(),
                    "drain": drain, "gate": gate, "source": source, "body": body})
    return mos


def classify(found):
    # M3 is told from M4 by its path to the track switch: its drain is the
    # source of the cascode whose drain is the switch's far side.
    mos = devices(found)
    on_gate = [device for device in mos if on_net(device["gate"])]
    switches = [device for device in mos if device["kind"] == "n" and not on_net(device["gate"])
                and on_net(device["drain"]) != on_net(device["source"])]
    far_sides = {device["source"] if on_net(device["drain"]) else device["drain"]
                 for device in switches}
    cascode_sources = set()
    for device in mos:
        if device["kind"] == "p" and not on_net(device["gate"]):
            ends = {device["drain"], device["source"]}
            if ends & far_sides:
                cascode_sources |= ends - far_sides

    groups = {"m3": [], "m4": [], "support": []}
    for device in on_gate:
        ends = {device["drain"], device["source"]}
        if device["kind"] != "p" or SUPPLY not in ends:
            raise NetlistError(f"{device['name']} has its gate on G and is not a PMOS on {SUPPLY}")
        if ends == {SUPPLY}:
            groups["support"].append(device)
        elif ends & cascode_sources:
            groups["m3"].append(device)
        else:
            groups["m4"].append(device)
    for group, members in groups.items():
        if not members:
            raise NetlistError(f"no {group} device found on G")
    return groups


def wiring_capacitance(found):
    total = 0.0
    for statement in found:
        words = statement.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = [on_net(node) for node in words[1:3]]
        if any(ends) and not all(ends):
            total += spice_number(words[3])
    return total


def probe(device, parameter, scope=LEAVES):
    return f"@m.{scope.devices}.{device['name']}.m{device['model']}[{parameter}]"


def sum_of(members, parameter, scope=LEAVES):
    return " + ".join(probe(device, parameter, scope) for device in members)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def project_lines(path, start=None, stop=None):
    # A project file without its .include lines, from the .subckt START to
    # its .ends, or up to the line STOP
    lines, inside = [], start is None
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if start and words[:2] and words[0].lower() == ".subckt" and words[1].lower() == start:
            inside = True
        if inside and not line.lower().startswith(".include"):
            if stop and line.strip().lower() == stop:
                break
            lines.append(line)
        if start and inside and words and words[0].lower() == ".ends":
            break
    if not lines:
        raise NetlistError(f"{path}: nothing read")
    return lines


def hold_circuit(scope=LEAVES):
    # The top cell, unless the netlist is the macro itself, the fixture and
    # the hold bench's stimulus, without the bench's title line and control
    # block
    top = project_lines("cells/ambient_memory.spice", start=MACRO) if scope.top_cell else []
    return [*top,
            *project_lines("benches/supplies.inc"),
            *project_lines("benches/fixture.inc"),
            *project_lines("benches/hold.sp", stop=".control")[1:]]


def parameter_lines(values):
    # As in signoff's run decks, the values follow the deck, so that they
    # override its own .param lines and reach its .csparam copies.
    return [f".param {name}={value:g}" for name, value in values.items()]


def operating_point(groups, scope=LEAVES):
    everything = groups["m3"] + groups["m4"] + groups["support"]
    return [
        "op",
        f"let m3_gm = {sum_of(groups['m3'], 'gm', scope)}",
        f"let m3_id = abs({sum_of(groups['m3'], 'id', scope)})",
        f"let g_cgg = {sum_of(everything, 'cgg', scope)}",
        "print m3_gm m3_id g_cgg",
    ]


def hold_measures(suffix="", scope=LEAVES):
    # One transient of the hold deck, printing the signed error, G at the
    # settled point and its drift rate in V/s, each name ending in SUFFIX.
    # The measure of G prints its own line, so it is not printed again.
    return [
        "run",
        "let half_vdd = const.vdd / 2",
        "meas tran edge when v(xdut.track_s)=$&half_vdd fall=1",
        "let to_t = edge + thold",
        f"let from_t = to_t - {WINDOW:g}",
        f"let settled_t = edge + {SETTLED:g}",
        "meas tran iout_mean avg i(VNEXT) from=$&from_t to=$&to_t",
        f"let error_signed_pct{suffix} = -100 * iout_mean / iin",
        f"meas tran g_start{suffix} find v({scope.g}) at=$&settled_t",
        f"meas tran g_end find v({scope.g}) at=$&to_t",
        f"let g_rate{suffix} = (g_end - g_start{suffix}) / (to_t - settled_t)",
        f"print error_signed_pct{suffix} g_rate{suffix}",
    ]
