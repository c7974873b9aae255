#!/usr/bin/env python3
# ============================================================================
# records.py  Support-capacitor comparison and crossing runs
# ============================================================================
import argparse
import math
import os
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from io import StringIO
from pathlib import Path

CONFIG      = Path("signoff/ambient_memory.toml")
LIMITS      = Path("signoff/ambient_memory.limits.toml")
MEMORY_CELL = Path("cells/memory_cell.spice")
CORE_BLOCKS = ["input_mirror", "memory_cell", "output_stage"]
KIT_CAP     = "sky130A/libs.tech/combined/continuous/parameters_cap_{cap}.spice"

CAP_IIN      = "10e-6"
MEASURE_IINS = ["1e-6", "10e-6"]
CAP_HOLDS    = ["100e-6", "1e-3", "5e-3"]
CAP_CORNERS  = ["tt", "tt_85c", "ff"]
MIM_MODEL    = "sky130_fd_pr__cap_mim_m3_1"
MIM_MAX_SIDE = 30.0
NWELL_MARGIN = 0.18
HEADROOM_MIN = 50.0

# Benches that probe devices by name, which only the schematic keeps
SCHEMATIC_BENCHES = ("headroom", "static_items")

RUN_LINE = re.compile(r"^(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE   = re.compile(r"([A-Za-z_]\w*)=(\S+)$")
LOG_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
MORE     = re.compile(r"^(.*) and \d+ more$")
SUPPORT  = re.compile(r"^(XCS\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Signoff runs
# ----------------------------------------------------------------------------
@dataclass
class Run:
    bench: str
    corner: str
    where: dict
    figures: dict = field(default_factory=dict)
    message: str = ""
    truncated: bool = False


@dataclass
class Result:
    runs: list
    rows: dict
    status: int


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_where(text):
    return dict(item.split("=", 1) for item in text.split())


def parse_log(text):
    runs, rows = [], {}
    for line in text.splitlines():
        row = ROW_LINE.match(line)
        if row:
            rows[row.group(1)] = (row.group(2), row.group(3))
            continue
        match = RUN_LINE.match(line)
        if not match:
            continue
        run = Run(match.group(1), match.group(2), parse_where(match.group(3)))
        rest = match.group(4)
        more = MORE.match(rest)
        if more:
            rest, run.truncated = more.group(1), True
        for part in rest.split(", "):
            figure = FIGURE.match(part)
            value = number(figure.group(2)) if figure else None
            if value is None:
                run.message, run.truncated = match.group(4), False
                break
            run.figures[figure.group(1)] = value
        runs.append(run)
    return runs, rows


def simulate(signoff, config, bench, out, corners, jobs, at=(), schematic=True):
    command = [signoff, "sim", str(config), bench, "--corner", ",".join(corners),
               *(["--schematic"] if schematic else []),
               "--samples", "0", "-j", str(jobs), "--out", str(out)]
    for name, values in at:
        command += ["--at", f"{name}={','.join(values)}"]
    print("+", shlex.join(command), flush=True)

    log = out.parent / f"{out.name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    runs, rows = parse_log(log.read_text(errors="replace"))
    for run in runs:
        if run.truncated:
            run.figures.update(folder_figures(out, run))
    return Result(runs, rows, status)


def folder_figures(out, run):
    # signoff shortens a run's line after some figures, so the rest are
    # read back from the deck's and the post script's logs in its folder.
    name = "_".join([run.corner, *(f"{key}_{value}" for key, value in run.where.items())])
    folder = out / "spec" / run.bench / name
    if not folder.is_dir():
        raise RecordError(f"{run.bench} {run.corner}: no run folder {folder}")
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                match = LOG_LINE.match(line)
                if match and number(match.group(2)) is not None:
                    figures[match.group(1)] = number(match.group(2))
    return figures


def expect_runs(result, count, what):
    if len(result.runs) != count:
        raise RecordError(f"{what}: {len(result.runs)} runs printed, {count} planned")


def read_toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def toml_table(header, entries):
    width = max(len(key) for key in entries)
    lines = [header] if header else []
    lines += [f"{key:<{width}} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def banner(name, description):
    rule = "# " + "=" * 76
    return f"{rule}\n# {name}  {description}\n{rule}\n"


def main_benches(names):
    benches = {bench["name"]: bench for bench in read_toml(CONFIG)["bench"]}
    missing = [name for name in names if name not in benches]
    if missing:
        raise RecordError(f"{CONFIG}: no bench {', '.join(missing)}")
    return [benches[name] for name in names]


def git_commit():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches",
                                "signoff"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def print_table(headings, rows, stream):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *rows)]
    rule = "  ".join("-" * width for width in widths)
    for line in [headings, None, *rows]:
        if line is None:
            print(rule, file=stream)
        else:
            print("  ".join(f"{cell!s:<{width}}" for cell, width in zip(line, widths)).rstrip(),
                  file=stream)


def report(text, path):
    path.write_text(text)
    print(text, end="")


# ----------------------------------------------------------------------------
# Support capacitor: product netlist and kit
# ----------------------------------------------------------------------------
def support_devices(lines):
    devices = []
    for index, line in enumerate(lines):
        match = SUPPORT.match(line)
        if not match:
            continue
        name, drain, gate, source, well, model, rest = match.groups()
        if (drain, source, well) != ("VDD", "VDD", "VDD") or gate != "G":
            raise RecordError(f"{MEMORY_CELL}: {name} is not a capacitor from G to VDD")
        sizes = dict(item.split("=", 1) for item in rest.split())
        devices.append({"name": name, "model": model, "line": index,
                        **{key: float(sizes[key]) for key in ("w", "l", "ad")}})
    if not devices:
        raise RecordError(f"{MEMORY_CELL}: no support device XCS*")
    if devices[-1]["line"] - devices[0]["line"] != len(devices) - 1:
        raise RecordError(f"{MEMORY_CELL}: the support devices are not on adjacent lines")
    return devices


def kit_mim(cap):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RecordError("PDK_ROOT is not set")
    path = Path(root) / KIT_CAP.format(cap=cap)
    text = path.read_text()

    # Each value is written as {base+corner_factor*delta}, and the run header
    # sets corner_factor to 1.
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{([^+}}]+)\+corner_factor\*([^}}]+)\}}",
                          text)
        if not match:
            raise RecordError(f"{path}: no {name}")
        values.append(float(match.group(1)) + float(match.group(2)))
    return {"area_ff": values[0] * 1e15, "edge_um": values[1] * 1e6}


def mim_capacitance(kit, side, units):
    return units * kit["area_ff"] * (side + kit["edge_um"]) ** 2


def mim_plan(capacitance_ff):
    kit = kit_mim("nom")

    # Square plates of at most 30 um a side, the largest that the kit's
    # layout generator draws, in as few equal units as the value needs.
    units = math.ceil(capacitance_ff / mim_capacitance(kit, MIM_MAX_SIDE, 1))
    side = round(math.sqrt(capacitance_ff / units / kit["area_ff"]) - kit["edge_um"], 2)
    return {"units": units, "side": side, "plate_um2": units * side * side,
            "capacitance_ff": mim_capacitance(kit, side, units), **kit}


def variant_netlists(out, plan):
    lines = MEMORY_CELL.read_text().splitlines()
    devices = support_devices(lines)
    first, last = devices[0]["line"], devices[-1]["line"]
    while first > 0 and lines[first - 1].startswith("*"):
        first -= 1
    note = f"* Generated by scripts/records.py from {MEMORY_CELL}, not for editing"

    # The top plate (c0, capm) goes on G and the bottom plate (c1, met3) on
    # VDD, so the bottom plate's own load to the substrate stays off G.
    mim = ["* Support capacitor",
           f"* {MIM_MODEL} of the pair's gate capacitance, top plate on G",
           *[f"XCM{unit}  G VDD {MIM_MODEL} w={plan['side']:.2f} l={plan['side']:.2f}"
             for unit in range(1, plan["units"] + 1)]]
    after = last + 1
    if after < len(lines) and not lines[after].strip():
        after += 1
    bodies = {"mim": lines[:first] + mim + lines[last + 1:],
              "none": lines[:first] + lines[after:]}

    for option, body in bodies.items():
        folder = out / "netlists" / option
        folder.mkdir(parents=True, exist_ok=True)
        (folder / MEMORY_CELL.name).write_text("\n".join([note, *body]) + "\n")


def comparison_corners():
    corners = {corner["name"]: corner for corner in read_toml(LIMITS)["corner"]}
    corners["tt_85c"] = {**corners["tt"], "name": "tt_85c", "temp": 85}
    return {name: corners[name] for name in CAP_CORNERS}


def option_config(out, option, benches, schematic=None):
    limits = read_toml(LIMITS)
    library = read_toml(CONFIG)["library"]

    # The configuration carries no rows, so that signoff's exit status
    # tells only whether every run gave its figures.
    text = banner(f"support_{option}.toml", "Generated by scripts/records.py, not for editing")
    text += "\n" + toml_table(None, {"kind": limits["kind"], "kit": limits["kit"],
                                      "name": f"ambient_memory-support_{option}"})
    if "models" in limits:
        text += "\n" + toml_table("[models]", limits["models"])
    # The drawn core is listed by its three schematic blocks, so that the
    # variant of memory_cell takes the product's place.
    cells = []
    for cell in library["cells"]:
        cells += CORE_BLOCKS if cell == "memory_core" else [cell]
    text += "\n" + toml_table("[library]", {"cells": cells,
                                            "schematic": library["schematic"]})
    if schematic:
        text += "\n" + toml_table("[[cell]]", {"name": "memory_cell", "schematic": schematic})
    for corner in comparison_corners().values():
        text += "\n" + toml_table("[[corner]]", corner)
    for bench in benches:
        text += "\n" + toml_table("[[bench]]", bench)

    path = out / f"support_{option}.toml"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Support capacitor: comparison
# ----------------------------------------------------------------------------
OPTIONS = [("designed", "(a) support pfet_01v8 pair"),
           ("mim", f"(b) {MIM_MODEL}, G to VDD"),
           ("none", "(c) no support capacitor")]
CAP_FIGURES     = ["error_pct", "error_signed_pct", "g_leak_pa", "g_start", "g_end"]
MEASURE_FIGURES = ["vsg_mv", "cs1_cgg_ff", "cs2_cgg_ff", "support_cgg_ff", "m3_cgg_ff",
                   "m4_cgg_ff", "replica_ac_ff"]
CONDITIONS      = {"tt": "tt, 27 C", "tt_85c": "tt, 85 C", "ff": "ff, 85 C"}


def measure_support(signoff, out, config):
    result = simulate(signoff, config, "support_cap", out / "runs" / "measure", CAP_CORNERS, 3,
                      [("iin", MEASURE_IINS)])
    expect_runs(result, len(CAP_CORNERS) * len(MEASURE_IINS), "support_cap")
    measured = {}
    for run in result.runs:
        missing = [name for name in MEASURE_FIGURES if name not in run.figures]
        if missing:
            raise RecordError(f"support_cap {run.corner} {run.where}: "
                              f"{run.message or 'no ' + ', '.join(missing)}")
        measured[(run.corner, float(run.where["iin"]))] = run.figures
    if result.status:
        raise RecordError(f"support_cap: signoff sim exited with {result.status}")
    return measured


def cap_comparison(args):
    out = Path(args.out)
    (out / "runs").mkdir(parents=True, exist_ok=True)
    hold, = main_benches(["hold"])
    measure = {"name": "support_cap", "deck": "benches/support_cap.sp"}
    configs = {"designed": option_config(out, "designed", [hold, measure])}

    print("== Gate capacitance on G in track", flush=True)
    measured = measure_support(args.signoff, out, configs["designed"])
    plan = mim_plan(measured[("tt", float(CAP_IIN))]["support_cgg_ff"])
    variant_netlists(out, plan)
    for option in ("mim", "none"):
        configs[option] = option_config(out, option, [hold],
                                        f"{out}/netlists/{option}/{{cell}}.spice")

    runs, failures = {}, []
    planned = len(CAP_CORNERS) * len(CAP_HOLDS)
    for option, _ in OPTIONS:
        print(f"== Hold bench, option {option}", flush=True)
        result = simulate(args.signoff, configs[option], "hold", out / "runs" / option,
                          CAP_CORNERS, 3, [("iin", [CAP_IIN]), ("thold", CAP_HOLDS)])
        for run in result.runs:
            missing = [name for name in CAP_FIGURES if name not in run.figures]
            if missing:
                failures.append(f"{option} {run.corner} {run.where}: "
                                f"{run.message or 'no ' + ', '.join(missing)}")
            runs[(option, run.corner, float(run.where.get("thold", "nan")))] = run
        if result.status:
            failures.append(f"{option}: signoff sim exited with {result.status}")
        if len(result.runs) != planned:
            failures.append(f"{option}: {len(result.runs)} runs printed, {planned} planned")

    text = cap_report(measured, plan, runs, configs)
    text += "".join(f"FAILED {failure}\n" for failure in failures)
    report(text, out / "table.txt")
    return 1 if failures else 0


def hold_label(seconds):
    return f"{seconds * 1e6:.0f} us" if seconds < 1e-3 else f"{seconds * 1e3:.0f} ms"


def cap_report(measured, plan, runs, configs):
    stream = StringIO()
    devices = support_devices(MEMORY_CELL.read_text().splitlines())
    gate_um2 = sum(device["w"] * device["l"] for device in devices)
    footprint_um2 = sum((device["w"] + 2 * NWELL_MARGIN)
                        * (device["l"] + 2 * device["ad"] / device["w"] + 2 * NWELL_MARGIN)
                        for device in devices)
    corners = comparison_corners()
    sized = measured[("tt", float(CAP_IIN))]

    print("\nSupport capacitor, hold bench, schematic", file=stream)
    print("Gate capacitance on G in track (cgg probes; the MIM from the kit's "
          "parameters of each corner)", file=stream)
    rows = []
    for corner in CAP_CORNERS:
        kit = kit_mim(corners[corner].get("cap", "nom"))
        for iin in MEASURE_IINS:
            figures = measured[(corner, float(iin))]
            rows.append([CONDITIONS[corner], f"{float(iin) * 1e6:g} uA",
                         f"{figures['vsg_mv']:.0f}", f"{figures['support_cgg_ff']:.0f}",
                         f"{figures['m3_cgg_ff']:.0f}", f"{figures['m4_cgg_ff']:.0f}",
                         f"{mim_capacitance(kit, plan['side'], plan['units']):.0f}"])
    print_table(["Condition", "Input", "Vsg mV", "Pair fF", "M3 fF", "M4 fF", "MIM fF"], rows,
                stream)
    print(f"\nThe MIM is sized from the pair's cgg at tt, 10 uA: "
          f"{sized['cs1_cgg_ff']:.1f} + {sized['cs2_cgg_ff']:.1f} fF. "
          f"The replica's AC gate current gives {sized['replica_ac_ff']:.1f} fF a device.",
          file=stream)
    print(f"MIM: {plan['units']} x {MIM_MODEL} w={plan['side']:.2f} l={plan['side']:.2f}, "
          f"{plan['capacitance_ff']:.1f} fF at {plan['area_ff']:.3g} fF/um2 with "
          f"{plan['edge_um']:.3g} um added to w and l. c0 (capm) on G, c1 (met3) on VDD.\n",
          file=stream)

    print_table(["Option", "Area", "Configuration"], [
        [OPTIONS[0][1], f"gate {gate_um2:.0f} um2, drawn about {footprint_um2:.0f} um2",
         configs["designed"].name],
        [OPTIONS[1][1], f"plate {plan['plate_um2']:.0f} um2 on met3/met4", configs["mim"].name],
        [OPTIONS[2][1], "0", configs["none"].name]], stream)
    print(file=stream)

    def cell(option, corner, hold, render):
        run = runs.get((option, corner, float(hold)))
        if run is None or any(name not in run.figures for name in CAP_FIGURES):
            return "failed"
        return render(run.figures)

    tables = [("Transfer error, error_signed_pct (%), 10 uA",
               lambda figures: f"{figures['error_signed_pct']:+.3f}"),
              ("Drift of G over the hold, g_end - g_start (mV), 10 uA",
               lambda figures: f"{1000 * (figures['g_end'] - figures['g_start']):+.2f}"),
              ("Leakage into G, g_leak_pa (pA, the bench takes CG as 7 pF), 10 uA",
               lambda figures: f"{figures['g_leak_pa']:+.2f}")]
    for title, render in tables:
        print(title, file=stream)
        rows = [[CONDITIONS[corner], hold_label(float(hold))]
                + [cell(option, corner, hold, render) for option, _ in OPTIONS]
                for corner in CAP_CORNERS for hold in CAP_HOLDS]
        print_table(["Condition", "Hold"] + [label[:3] for _, label in OPTIONS], rows, stream)
        print(file=stream)

    print(f"hold.error_pct is the magnitude of error_signed_pct. {len(runs)} hold runs and "
          f"{len(measured)} measuring runs, schematic, {git_commit()}", file=stream)
    return stream.getvalue()


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
@dataclass
class Crossing:
    name: str
    about: str
    corner: dict = None


@dataclass
class Check:
    name: str
    blocks: str
    bench: str
    condition: str
    figure: str
    row: str = None
    at: dict = field(default_factory=dict)


CROSSINGS = [
    Crossing("ss", "slow and cold, the locked ss corner"),
    Crossing("ff_lowvdd", "fast and hot at low supply",
             {"process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"}),
    Crossing("ss_lowrc", "ss devices, low R and C",
             {"process": "ss", "vdd": 1.62, "temp": -20, "res": "low", "cap": "low"}),
    Crossing("ff_highrc", "ff devices, high R and C",
             {"process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"}),
]

CORE = "memory_core"
CHECKS = [
    Check("hold_10u", CORE, "hold", "10 uA, 100 us", "error_pct", "transfer_error",
          {"iin": "10e-6", "thold": "100e-6"}),
    Check("hold_1u", CORE, "hold", "1 uA, 100 us", "error_na", "absolute_error",
          {"iin": "1e-6", "thold": "100e-6"}),
    Check("track", CORE, "track", "1 uA", "settling_us", "track_settling"),
    Check("static", "cascode_bias", "static", "zero input", "supply_na", "static_current"),
    Check("headroom", "cascode_bias", "headroom", "11 uA", "least_margin_mv"),
    Check("channel", "switch_drivers, phase_sequencer", "channel", "5 uA and 1 uA",
          "pulse_error_na", "channel_output"),
]
MARGINS = [f"{device}_margin_{phase}_mv" for device in ("m2", "m2c", "m3", "m3c", "m4", "m4c")
           for phase in ("track", "read")]


ITEMS = ["supply_na", "vcasn_na", "vcasp_na", "keep_alive_na", "m3_na", "m4_na", "drivers_na",
         "rest_na"]
HEADROOM_DETAIL = ["m3_margin_track_mv", "m4_margin_read_mv", "read_switch_drop_mv",
                   "x3_dump_track_na", "g_track", "dump_read"]


def crossing_config(out):
    # Including the sign-off configuration brings its cells, benches and
    # rows, so that signoff itself judges each row at the crossings.
    text = banner("crossings.toml", "Generated by scripts/records.py, not for editing")
    text += "\n" + toml_table(None, {"include": str(CONFIG), "name": "ambient_memory-crossings"})
    for crossing in CROSSINGS:
        if crossing.corner:
            text += "\n" + toml_table("[[corner]]", {"name": crossing.name, **crossing.corner})
    text += "\n" + toml_table("[[bench]]", {"name": "static_items",
                                            "deck": "benches/static_items.sp"})
    path = out / "crossings.toml"
    path.write_text(text)
    return path


def crossing_temperatures():
    temperatures = {corner["name"]: corner["temp"] for corner in read_toml(LIMITS)["corner"]}
    for crossing in CROSSINGS:
        if crossing.corner:
            temperatures[crossing.name] = crossing.corner["temp"]
    return temperatures


def single_run(args, out, config, bench, corner, at=(), schematic=False):
    try:
        result = simulate(args.signoff, config, bench, out / f"{bench}.{corner}", [corner], 1, at,
                          schematic)
    except RecordError as error:
        return None, None, str(error)
    if len(result.runs) != 1:
        return None, None, f"{len(result.runs)} runs printed, 1 planned"
    run = result.runs[0]
    return run, result.rows, run.message


def headroom_figure(figures):
    missing = [name for name in MARGINS + HEADROOM_DETAIL if name not in figures]
    if missing:
        return None, f"no {', '.join(missing)}"
    least = min(MARGINS, key=lambda name: figures[name])
    return figures[least], least.removesuffix("_mv")


def crossing_check(args, out, config, crossing, check, temperature):
    at = dict(check.at)
    if check.bench == "hold":
        # The hold rows carry their own temperature, which would add a run
        # at 85 C, so the corner's own is given.
        at["temp"] = f"{temperature:g}"
    line = {"corner": crossing.name, "blocks": check.blocks, "bench": check.bench,
            "condition": check.condition, "figure": check.figure, "value": "",
            "limit": "", "status": "", "failed": "", "figures": {}}
    run, rows, failure = single_run(args, out / check.name, config, check.bench, crossing.name,
                                    [(name, [value]) for name, value in at.items()],
                                    check.bench in SCHEMATIC_BENCHES)
    if failure:
        line["failed"] = failure
        return line
    line["figures"] = run.figures

    if check.bench == "headroom":
        value, detail = headroom_figure(run.figures)
        if value is None:
            line["failed"] = detail
            return line
        line["figure"] = f"least margin ({detail})"
        line["value"] = f"{value:.4g} mV"
        line["limit"] = f"at least {HEADROOM_MIN:g} (review)"
        line["status"] = "met" if value >= HEADROOM_MIN else "missed"
        return line

    if check.figure not in run.figures:
        line["failed"] = f"no {check.figure}"
        return line
    if check.row not in rows:
        line["failed"] = f"no verdict of row {check.row}"
        return line
    status, detail = rows[check.row]
    match = re.match(r"(\S+) (\S+) \(([^)]*)\)", detail)
    if not match:
        line["failed"] = f"row {check.row}: {detail}"
        return line
    line["value"] = f"{run.figures[check.figure]:.4g} {match.group(2)}"
    line["limit"] = match.group(3)
    line["status"] = status.removesuffix(" on the schematic")
    return line


def crossings(args):
    out = Path(args.out)
    for check in CHECKS:
        (out / check.name).mkdir(parents=True, exist_ok=True)
    (out / "static_items").mkdir(parents=True, exist_ok=True)
    config = crossing_config(out)
    temperatures = crossing_temperatures()

    lines = []
    for crossing in CROSSINGS:
        print(f"== {crossing.name}: {crossing.about}", flush=True)
        for check in CHECKS:
            lines.append(crossing_check(args, out, config, crossing, check,
                                        temperatures[crossing.name]))

    # The zero-input supply by branch, with tt for reference
    print("== Zero-input supply by branch", flush=True)
    items, failures = {}, []
    for corner in ["tt"] + [crossing.name for crossing in CROSSINGS]:
        run, _, failure = single_run(args, out / "static_items", config, "static_items", corner,
                                     schematic=True)
        missing = [name for name in ITEMS if run and name not in run.figures]
        if failure or missing:
            failures.append(f"static_items {corner}: {failure or 'no ' + ', '.join(missing)}")
        else:
            items[corner] = run.figures

    stream = StringIO()
    print(f"\nCrossings, {config.name}, {git_commit()}: extracted core, but "
          f"{' and '.join(SCHEMATIC_BENCHES)} on the schematic", file=stream)
    for crossing in CROSSINGS:
        corner = crossing.corner or {"process": "as locked"}
        print(f"  {crossing.name:<10} {crossing.about}: "
              + ", ".join(f"{key} {value}" for key, value in corner.items()), file=stream)
    print(file=stream)
    print_table(["Corner", "Blocks", "Bench", "Condition", "Figure", "Value", "Limit", "Status"],
                [[line["corner"], line["blocks"], line["bench"], line["condition"],
                  line["figure"], line["value"], line["limit"],
                  line["status"] or "FAILED"] for line in lines], stream)

    print("\nHeadroom bench at 11 uA", file=stream)
    print_table(["Corner", "M3 track mV", "M4 read mV", "Read drop mV", "X3 dump nA", "G V",
                 "DUMP V"],
                [[line["corner"], *(f"{line['figures'][name]:.4g}" for name in HEADROOM_DETAIL)]
                 for line in lines if line["bench"] == "headroom" and not line["failed"]],
                stream)

    print("\nZero-input supply by branch, track operating point (nA)", file=stream)
    print_table(["Corner", "Supply", "VCASN", "VCASP", "Keep-alive", "M3", "M4", "Drivers",
                 "Rest"],
                [[corner, *(f"{figures[name]:.1f}" for name in ITEMS)]
                 for corner, figures in items.items()], stream)

    failures = [f"{line['bench']} {line['corner']}: {line['failed'][:300]}"
                for line in lines if line["failed"]] + failures
    missed = [line for line in lines if line["status"] == "missed"]
    print(f"\n{len(lines) + len(items)} runs planned and printed: {len(lines)} checks "
          f"({len(missed)} missed), {len(items)} supply itemisations; {len(failures)} failed",
          file=stream)
    for failure in failures:
        print(f"FAILED {failure}", file=stream)
    report(stream.getvalue(), out / "table.txt")
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Support-capacitor comparison and crossing runs")
    parser.add_argument("command", choices=["cap-comparison", "crossings"])
    parser.add_argument("--out", required=True)
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    try:
        if args.command == "cap-comparison":
            return cap_comparison(args)
        return crossings(args)
    except (RecordError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"records.py {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
