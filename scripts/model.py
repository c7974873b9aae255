#!/usr/bin/env python3
# ============================================================================
# model.py  Model parameters from transistors, and their agreement
# ============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT            = Path(__file__).resolve().parents[1]
CORE            = "memory_core"
NET             = "g"
SUPPLY          = "vdd"
MOS             = re.compile(r"sky130_fd_pr__([np])fet_01v8(_lvt|_hvt)?", re.IGNORECASE)
FIGURE          = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER          = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$",
                             re.IGNORECASE)
SCALE           = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                   "k": 1e3, "meg": 1e6, "g": 1e9}
PARAMETER_FILE  = "model_parameters.txt"
MODEL_SOURCES   = ("model/memory_model.sv", "model/memory_model_hold_tb.sv")
MODEL_TOP       = "memory_model_hold_tb"

# Transistor runs
# The two step runs bracket the 10 uA of the reference, so the reference
# is never one of the points that the parameters were fitted on.
STEP_CURRENTS   = (5e-6, 11e-6)
STEP_HOLD       = 10e-6
DRIFT_CURRENT   = 10e-6
DRIFT_HOLD      = 1e-3
REFERENCE       = (10e-6, 100e-6)
WINDOW          = 2e-6
SETTLED         = 5e-6

# Model parameters, in the order of the model's parameter list
PARAMETERS      = ("CG_F", "N_UT_V", "I_SPEC_A", "COPY_SHARE", "INJECTION_V", "LEAK_G_A")


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Numbers and logs
# ----------------------------------------------------------------------------
def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ModelError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if not math.isfinite(value):
        raise ModelError(f"{text!r} is not finite")
    return value


def read_figures(text, names, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            try:
                value = spice_number(match.group(2))
            except ModelError:
                raise ModelError(f"{source}: {name} does not parse: {line.strip()!r}") from None
            if name in figures:
                raise ModelError(f"{source}: {name} is printed twice")
            figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no value for {', '.join(missing)}")
    return figures


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines()
            if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE)]


# ----------------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------------
def core_statements(text, source):
    statements, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not inside:
            inside = words[:2] and words[0].lower() == ".subckt" and words[1].lower() == CORE
            continue
        if words and words[0].lower() == ".ends":
            return statements
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif words and not words[0].startswith("*"):
            statements.append(line)
    raise ModelError(f"{source}: no complete .subckt {CORE}")


def on_net(node):
    # Pieces of G from an extraction with resistance are named g__1, g__2
    node = node.lower()
    return node == NET or node.startswith(NET + "__")


def devices(statements):
    found = []
    for statement in statements:
        words = [word for word in statement.split() if "=" not in word]
        if words[0][0].lower() != "x" or not MOS.fullmatch(words[-1]):
            continue
        if len(words) != 6:
            raise ModelError(f"{words[0]} has {len(words) - 2} nodes, a MOS has 4")
        drain, gate, source, body = (node.lower() for node in words[1:5])
        found.append({"name": words[0].lower(), "model": words[-1].lower(),
                      "kind": MOS.fullmatch(words[-1]).group(1).lower(),
                      "drain": drain, "gate": gate, "source": source, "body": body})
    return found


def classify(statements):
    # M3 is told from M4 by its path to the track switch: its drain is the
    # source of the cascode whose drain is the switch's far side.
    mos = devices(statements)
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
            raise ModelError(f"{device['name']} has its gate on G and is not a PMOS on {SUPPLY}")
        if ends == {SUPPLY}:
            groups["support"].append(device)
        elif ends & cascode_sources:
            groups["m3"].append(device)
        else:
            groups["m4"].append(device)
    for group, members in groups.items():
        if not members:
            raise ModelError(f"no {group} device found on G")
    return groups


def wiring_capacitance(statements):
    total = 0.0
    for statement in statements:
        words = statement.split()
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = [on_net(node) for node in words[1:3]]
        if any(ends) and not all(ends):
            total += spice_number(words[3])
    return total


def probe(device, parameter):
    return f"@m.xdut.xcore.{device['name']}.m{device['model']}[{parameter}]"


def sum_of(members, parameter):
    return " + ".join(probe(device, parameter) for device in members)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def project_lines(path, start=None, stop=None):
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
        raise ModelError(f"{path}: nothing read")
    return lines


def hold_stimulus():
    return project_lines("benches/hold.sp", stop=".control")[1:]


def parameter_lines(values):
    # As in signoff's run decks, the values follow the deck, so that they
    # override its own .param lines and reach its .csparam copies.
    return [f".param {name}={value:g}" for name, value in values.items()]


def operating_point(groups):
    everything = groups["m3"] + groups["m4"] + groups["support"]
    return [
        "op",
        f"let m3_gm = {sum_of(groups['m3'], 'gm')}",
        f"let m3_id = abs({sum_of(groups['m3'], 'id')})",
        f"let g_cgg = {sum_of(everything, 'cgg')}",
        "print m3_gm m3_id g_cgg",
    ]


def hold_measures():
    return [
        "run",
        "let half_vdd = const.vdd / 2",
        "meas tran edge when v(xdut.track_s)=$&half_vdd fall=1",
        "let to_t = edge + thold",
        f"let from_t = to_t - {WINDOW:g}",
        f"let settled_t = edge + {SETTLED:g}",
        "meas tran iout_mean avg i(VNEXT) from=$&from_t to=$&to_t",
        "let error_signed_pct = -100 * iout_mean / iin",
        "meas tran g_start find v(xdut.xcore.g) at=$&settled_t",
        "meas tran g_end find v(xdut.xcore.g) at=$&to_t",
        "let g_rate = (g_end - g_start) / (to_t - settled_t)",
        "print error_signed_pct g_rate",
    ]


def write_deck(path, title, header, netlist, vdd, iin, thold, groups=None):
    deck = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *project_lines("cells/ambient_memory.spice", start="ambient_memory"),
        *project_lines("benches/fixture.inc"),
        *hold_stimulus(),
        ".control",
        "set num_threads=1",
        "save i(VNEXT) v(xdut.track_s) v(xdut.xcore.g)",
        *(operating_point(groups) if groups else []),
        *hold_measures(),
        ".endc",
        *parameter_lines({"vdd": vdd, "iin": iin, "thold": thold}),
        ".end",
    ]
    Path(path).write_text("\n".join(deck) + "\n")


def run_ngspice(folder, name, names):
    deck, log = f"{name}.sp", folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise ModelError(f"{log}: ngspice exited with {status}")
    errors = ngspice_errors(text)
    if errors:
        raise ModelError(f"{log}: {errors[0]}")
    return read_figures(text, names, log)


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------
def gm_over_id(current, n_ut, i_spec):
    return 2.0 / (n_ut * (1.0 + math.sqrt(1.0 + 4.0 * current / i_spec)))


def fit_ekv(points):
    # With two points the ratio of gm/Id fixes I_SPEC alone. It falls from
    # sqrt(I2/I1) in weak inversion towards 1 as I_SPEC grows.
    if len(points) != 2:
        raise ModelError(f"{len(points)} gm/Id points, the fit takes two")
    for current, ratio in points:
        if not (current > 0 and ratio > 0 and math.isfinite(current) and math.isfinite(ratio)):
            raise ModelError(f"gm/Id point ({current:g} A, {ratio:g} /V) is not positive")
    (low_current, low_ratio), (high_current, high_ratio) = sorted(points)
    if high_current <= low_current:
        raise ModelError("the two gm/Id points are at one current")
    wanted = low_ratio / high_ratio
    if not 1.0 < wanted < math.sqrt(high_current / low_current):
        raise ModelError(f"gm/Id ratio {wanted:.4g} between {low_current:g} and "
                         f"{high_current:g} A fits no EKV slope")

    def ratio(i_spec):
        return (1.0 + math.sqrt(1.0 + 4.0 * high_current / i_spec)) / \
               (1.0 + math.sqrt(1.0 + 4.0 * low_current / i_spec))

    low, high = math.log(low_current * 1e-6), math.log(high_current * 1e6)
    for _ in range(200):
        middle = (low + high) / 2
        if ratio(math.exp(middle)) > wanted:
            low = middle
        else:
            high = middle
    i_spec = math.exp((low + high) / 2)
    n_ut = 2.0 / (low_ratio * (1.0 + math.sqrt(1.0 + 4.0 * low_current / i_spec)))
    return n_ut, i_spec


def solve_step(points, n_ut, i_spec):
    # Each step share is COPY_SHARE + gm/Id(I) INJECTION_V: two lines in the
    # two unknowns, apart only as far as gm/Id differs between the currents.
    (first_current, first_share), (second_current, second_share) = points
    first_ratio = gm_over_id(first_current, n_ut, i_spec)
    second_ratio = gm_over_id(second_current, n_ut, i_spec)
    if abs(first_ratio - second_ratio) < 1e-6 * max(first_ratio, second_ratio):
        raise ModelError("gm/Id is the same at both step currents")
    injection = (first_share - second_share) / (first_ratio - second_ratio)
    copy = first_share - first_ratio * injection
    return copy, injection


def droop_share(current, n_ut, i_spec, rate, hold):
    # Mean over the window that ends the hold, as the model sees it
    return gm_over_id(current, n_ut, i_spec) * rate * (hold - WINDOW / 2)


def gate_capacitance(runs, wiring):
    # Mean cgg of the devices on G at the runs' track points, with wiring
    cg = sum(run["g_cgg"] for run in runs) / len(runs) + wiring
    if not cg > 0:
        raise ModelError(f"capacitance on G of {cg:g} F is not positive")
    return cg


def fit(step_runs, drift, wiring):
    points = [(run["m3_id"], run["m3_gm"] / run["m3_id"]) for run in step_runs]
    n_ut, i_spec = fit_ekv(points)
    rate = drift["g_rate"]
    shares = [(current, run["error_signed_pct"] / 100
               - droop_share(current, n_ut, i_spec, rate, STEP_HOLD))
              for current, run in zip(STEP_CURRENTS, step_runs)]
    copy, injection = solve_step(shares, n_ut, i_spec)
    cg = gate_capacitance(step_runs, wiring)
    return {"CG_F": cg, "N_UT_V": n_ut, "I_SPEC_A": i_spec, "COPY_SHARE": copy,
            "INJECTION_V": injection, "LEAK_G_A": cg * rate}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def write_parameters(path, parameters, corner):
    lines = [f"# Parameters of model/memory_model.sv from the transistor runs of "
             f"scripts/model.py at corner {corner}"]
    lines += [f"{name:<12} = {parameters[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    figures = read_figures(text, [name.lower() for name in PARAMETERS], path)
    return {name: figures[name.lower()] for name in PARAMETERS}


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def compile_model(folder, parameters, name="model"):
    overrides = [f"-P{MODEL_TOP}.{key}={parameters[key]:.9e}" for key in PARAMETERS]
    binary = Path(folder) / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", *overrides, "-s", MODEL_TOP, "-o", str(binary),
                             *(str(ROOT / source) for source in MODEL_SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")
    return binary


def run_model(binary, iin, thold):
    result = subprocess.run(["vvp", "-n", str(binary), f"+iin={iin:.9e}", f"+thold={thold:.9e}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    if not re.search(r"^memory_model_hold_tb: done$", result.stdout, re.MULTILINE):
        raise ModelError(f"the model run did not finish: {result.stdout.strip()[-200:]}")
    return read_figures(result.stdout, ["error_signed_pct"], "model run")["error_signed_pct"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner, vdd = environment("SIGNOFF_CORNER"), spice_number(environment("SIGNOFF_VDD"))
    try:
        statements = core_statements(Path(netlist).read_text(), netlist)
    except OSError as error:
        raise ModelError(f"{netlist}: {error.strerror or error}") from None
    groups = classify(statements)
    wiring = wiring_capacitance(statements)

    # Transistor runs
    hold_names = ["error_signed_pct", "g_rate", "g_start"]
    step_runs = []
    for current in STEP_CURRENTS:
        name = f"step_{current * 1e6:g}u"
        write_deck(folder / f"{name}.sp", f"model: step at {current * 1e6:g} uA, "
                   f"{STEP_HOLD * 1e6:g} us hold", header, netlist, vdd, current, STEP_HOLD, groups)
        step_runs.append(run_ngspice(folder, name, ["m3_gm", "m3_id", "g_cgg", *hold_names]))
    write_deck(folder / "drift.sp", f"model: drift of G at {DRIFT_CURRENT * 1e6:g} uA, "
               f"{DRIFT_HOLD * 1e3:g} ms hold", header, netlist, vdd, DRIFT_CURRENT, DRIFT_HOLD)
    drift = run_ngspice(folder, "drift", hold_names)
    write_deck(folder / "reference.sp", f"model: reference at {REFERENCE[0] * 1e6:g} uA, "
               f"{REFERENCE[1] * 1e6:g} us hold", header, netlist, vdd, *REFERENCE)
    reference = run_ngspice(folder, "reference", hold_names)

    # Parameters and the model run
    parameters = fit(step_runs, drift, wiring)
    write_parameters(folder / PARAMETER_FILE, parameters, corner)
    binary = compile_model(folder, read_parameters(folder / PARAMETER_FILE))
    model_error = run_model(binary, *REFERENCE)
    transistor_error = reference["error_signed_pct"]

    figures = []
    for current, run in zip(STEP_CURRENTS, step_runs):
        label = f"{current * 1e6:g}u"
        figures += [(f"transistor_m3_id_{label}_ua", run["m3_id"] * 1e6),
                    (f"transistor_gm_id_{label}_per_v", run["m3_gm"] / run["m3_id"]),
                    (f"transistor_cg_{label}_pf", (run["g_cgg"] + wiring) * 1e12),
                    (f"transistor_step_{label}_pct", run["error_signed_pct"])]
    figures += [
        ("transistor_m3_units", len(groups["m3"])),
        ("transistor_m4_units", len(groups["m4"])),
        ("transistor_wiring_cg_pf", wiring * 1e12),
        ("transistor_g_drift_mv_per_s", drift["g_rate"] * 1e3),
        ("transistor_error_signed_pct", transistor_error),
        ("model_cg_pf", parameters["CG_F"] * 1e12),
        ("model_n_ut_mv", parameters["N_UT_V"] * 1e3),
        ("model_i_spec_ua", parameters["I_SPEC_A"] * 1e6),
        ("model_copy_share_pct", parameters["COPY_SHARE"] * 100),
        ("model_injection_mv", parameters["INJECTION_V"] * 1e3),
        ("model_leak_g_pa", parameters["LEAK_G_A"] * 1e12),
        ("model_error_signed_pct", model_error),
        ("agreement_pp", abs(model_error - transistor_error)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main():
    try:
        bench()
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
