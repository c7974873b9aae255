#!/usr/bin/env python3
# ============================================================================
# leakage.py  Currents into G and the 5 ms hold
# ============================================================================
import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import netlists
from netlists import NetlistError, on_net, probe
from record_tables import TableError, provenance, replace_files, rst_text, significant, tree_state

BLOCKS     = ("cascode_bias", "keepalive_source", "switch_drivers")
TERMINALS  = ("drain", "gate", "source", "body")
FIGURE     = re.compile(r"^(\w+)\s*=\s*(\S+)")
IIN        = 10e-6
THOLD      = 5e-3
LIMITS     = netlists.ROOT / "signoff/ambient_memory.limits.toml"

# Runs of the hold, each at a temperature and a gmin
# ngspice puts gmin across every junction, so at 27 C the junction current
# that BSIM4 reports is mostly gmin times the reverse voltage. The second
# pair of runs lowers gmin to leave the diode current of the model alone.
RUNS = (("t27", 27, 1e-12), ("t85", 85, 1e-12), ("t27_low", 27, 1e-15), ("t85_low", 85, 1e-15))


class LeakageError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def block_files(paths):
    found = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise LeakageError(f"{path}: {error.strerror or error}") from None
        for line in text.splitlines():
            words = line.split()
            if words[:2] and words[0].lower() == ".subckt" and words[1].lower() in BLOCKS:
                if words[1].lower() in found:
                    raise LeakageError(f"{path}: a second .subckt {words[1]}")
                found[words[1].lower()] = Path(path).resolve()
    missing = [block for block in BLOCKS if block not in found]
    if missing:
        raise LeakageError(f"no .subckt {', '.join(missing)} in {', '.join(map(str, paths))}")
    return sorted(set(found.values()))


def devices_on_g(lines):
    devices = []
    for statement in netlists.statements(lines):
        words = [word for word in statement.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind in "cr" or not any(on_net(word) for word in words[1:]):
            continue
        if kind != "x" or not netlists.MOS.fullmatch(words[-1]):
            raise LeakageError(f"{words[0]} on G is not a 1.8 V MOS")
        model = words[-1]
        nodes = [node.lower() for node in words[1:-1]]
        if len(nodes) != 4:
            raise LeakageError(f"{words[0]} has {len(nodes)} nodes, a MOS has 4")
        on_g = [terminal for terminal, node in zip(TERMINALS, nodes) if on_net(node)]
        if "body" in on_g:
            raise LeakageError(f"{words[0]} has its body on G")
        if "pfet" in model.lower() and set(on_g) - {"gate"}:
            raise LeakageError(f"{words[0]} is a PMOS with a drain or source on G")
        devices.append({"name": words[0].lower(), "model": model.lower(), "on_g": on_g})
    if not devices:
        raise LeakageError("no MOS has a terminal on G")
    return devices


def rows(devices):
    # Every current is counted into G. BSIM4 gives the junction current from
    # body to terminal. Its id flows from drain to source only while vds is
    # positive, and ngspice has no [is], so the channel takes the sign of vds.
    table = []
    for device in devices:
        for terminal in device["on_g"]:
            row = {"device": device["name"], "terminal": terminal}
            if terminal == "gate":
                table.append({**row, "kind": "gate", "expression": None, "probes": []})
                continue
            junction = probe(device, "ibd" if terminal == "drain" else "ibs")
            current, vds = probe(device, "id"), probe(device, "vds")
            channel = f"{current} * (2 * ({vds} ge 0) - 1)"
            table.append({**row, "kind": "junction", "expression": junction, "probes": [junction]})
            table.append({**row, "kind": "channel", "probes": [current, vds],
                          "expression": f"-1 * {channel}" if terminal == "drain" else channel})
    return table


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def measures(table, groups, wiring, run, temperature, gmin):
    # CG at the track point of this run, measured as the model bench does
    lines = [
        f"option temp={temperature} gmin={gmin}",
        *netlists.operating_point(groups),
        f"let cg_pf_{run} = 1e12 * (g_cgg + {wiring:.6e})",
        f"print cg_pf_{run}",
        *netlists.hold_measures(f"_{run}"),
        f"let error_pct_{run} = abs(error_signed_pct_{run})",
        f"let g_drift_uv_ms_{run} = 1e3 * g_rate_{run}",
        f"print error_pct_{run} g_drift_uv_ms_{run}",
    ]
    for index, row in enumerate(table):
        if row["expression"]:
            lines.append(f"let into{index} = {row['expression']}")
            lines.append(f"meas tran current{index}_{run} avg into{index} "
                         f"from=$&settled_t to=$&to_t")
    return lines


def corner_supply(corner):
    # The supply of a locked corner, so that each record runs at it
    try:
        with open(LIMITS, "rb") as stream:
            corners = {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise LeakageError(f"{LIMITS}: no corner list ({error})") from None
    if corner not in corners:
        raise LeakageError(f"{LIMITS}: no corner {corner}")
    return corners[corner]["process"], float(corners[corner]["vdd"])


def write_deck(netlist, blocks, output, corner="tt"):
    process, vdd = corner_supply(corner)
    core = netlists.read_core(netlist)
    includes = block_files(blocks)
    table = rows(devices_on_g(core))
    found = netlists.statements(core)
    groups = netlists.classify(found)
    wiring = netlists.wiring_capacitance(found)
    if not os.environ.get("PDK_ROOT"):
        raise LeakageError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not kit.is_file():
        raise LeakageError(f"{kit}: no such file")

    saves = sorted({name for row in table for name in row["probes"]})
    deck = [
        f"* leakage: currents into G and the 5 ms hold of 10 uA at {corner}, "
        f"{', '.join(path.name for path in [Path(netlist), *includes])}",
        f".lib {kit} {process}",
        *(f".include {path}" for path in includes),
        *core,
        *netlists.hold_circuit(),
        ".control",
        "set num_threads=1",
        "save i(VNEXT) v(xdut.track_s) v(xdut.xcore.g)",
        *(f"save {name}" for name in saves),
    ]
    for run, temperature, gmin in RUNS:
        deck += measures(table, groups, wiring, run, temperature, gmin)
    deck += [".endc", *netlists.parameter_lines({"vdd": vdd, "iin": IIN, "thold": THOLD}), ".end"]
    Path(output).write_text("\n".join(deck) + "\n")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def read_figures(log):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise LeakageError(f"{log}: {error.strerror or error}") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return figures


def condition(temperature, gmin):
    siemens = f"{gmin * 1e12:g} pS" if gmin >= 1e-12 else f"{gmin * 1e15:g} fS"
    return f"{temperature} C, {siemens}"


def report(netlist, blocks, log, rst=None, hold_rst=None):
    table = rows(devices_on_g(netlists.read_core(netlist)))
    block_files(blocks)
    figures = read_figures(log)
    runs = [run for run, _, _ in RUNS]

    def figure(name):
        if not math.isfinite(figures.get(name, math.nan)):
            raise LeakageError(f"{log}: no finite figure {name}")
        return figures[name]

    def line(label, cells):
        print(f"{label:<44}" + "".join(f"{cell:>14}" for cell in cells))

    # Table
    sums = dict.fromkeys(runs, 0.0)
    body = []
    for index, row in enumerate(table):
        label = f"{row['device']:<24}{row['terminal']:<10}{row['kind']}"
        if row["expression"] is None:
            body.append((label, ["not modelled"] * len(runs)))
            continue
        values = [figure(f"current{index}_{run}") / 1e-12 for run in runs]
        for run, value in zip(runs, values):
            sums[run] += value
        body.append((label, [f"{value:.4g}" for value in values]))

    print(f"Currents into G (pA) on {netlist} with {', '.join(map(str, blocks))}")
    line("", [f"{temperature} C" for _, temperature, _ in RUNS])
    line("gmin (S)", [f"{gmin:g}" for _, _, gmin in RUNS])
    line(f"{'device':<24}{'terminal':<10}current", [])
    for label, cells in body:
        line(label, cells)

    # Balance and hold
    # A drift of 1 uV/ms on 1 pF is 1 fA.
    drifts = [figure(f"g_drift_uv_ms_{run}") for run in runs]
    capacitances = [figure(f"cg_pf_{run}") for run in runs]
    line("sum of the devices", [f"{sums[run]:.4g}" for run in runs])
    line("CG dV(G)/dt", [f"{cg * drift * 1e-3:.4g}" for cg, drift in zip(capacitances, drifts)])
    line("CG at the track point (pF)", [f"{cg:.3g}" for cg in capacitances])
    line("CG that balances the sum (pF)",
         [f"{sums[run] / (drift * 1e-3):.3g}" if sums[run] * drift > 0 else "-"
          for run, drift in zip(runs, drifts)])
    line("G at the start of the hold (V)", [f"{figure(f'g_start_{run}'):.4g}" for run in runs])
    line("transfer error, 10 uA, 5 ms (%)", [f"{figure(f'error_pct_{run}'):.4g}" for run in runs])

    # Tables for the datasheet
    if not rst and not hold_rst:
        return
    commit, clean = tree_state()
    comment = provenance("leakage", "scripts/leakage.py report", commit, clean,
                         f"{log} on {', '.join(map(str, [netlist, *blocks]))}")
    currents = []
    for index, row in enumerate(table):
        cells = (["not modelled"] * len(runs) if row["expression"] is None else
                 [significant(figure(f"current{index}_{run}") / 1e-12) for run in runs])
        currents.append([row["device"], row["terminal"], row["kind"], *cells])
    currents.append(["sum of the devices", "", "", *(significant(sums[run]) for run in runs)])
    currents.append(["CG dV(G)/dt", "", "", *(significant(cg * drift * 1e-3)
                                              for cg, drift in zip(capacitances, drifts))])
    temperatures = sorted({temperature for _, temperature, _ in RUNS})
    gmins = sorted({gmin for _, _, gmin in RUNS}, reverse=True)
    errors = {(temperature, gmin): figure(f"error_pct_{run}") for run, temperature, gmin in RUNS}
    hold = [[f"{temperature} C", *(f"{significant(errors[(temperature, gmin)])} %"
                                   for gmin in gmins)] for temperature in temperatures]

    contents = {}
    if rst:
        contents[rst] = rst_text(comment, ["Device", "Terminal", "Path",
                                           *(condition(temperature, gmin)
                                             for _, temperature, gmin in RUNS)], currents)
    if hold_rst:
        contents[hold_rst] = rst_text(comment, ["Temperature",
                                                *(f"gmin {condition(0, gmin).split(', ')[1]}"
                                                  for gmin in gmins)], hold)
    replace_files(contents)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Currents into G and the 5 ms hold")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the ngspice deck")
    deck.add_argument("netlist")
    deck.add_argument("output")
    deck.add_argument("--blocks", nargs="+", required=True,
                      help="netlists of cascode_bias, keepalive_source and switch_drivers")
    deck.add_argument("--corner", default="tt", help="a locked corner's process and supply")
    table = commands.add_parser("report", help="print the table from the ngspice log")
    table.add_argument("netlist")
    table.add_argument("log")
    table.add_argument("--blocks", nargs="+", required=True,
                       help="netlists of cascode_bias, keepalive_source and switch_drivers, as in the deck")
    table.add_argument("--rst", help="currents into G as a table for the datasheet")
    table.add_argument("--hold-rst", help="transfer error after the hold, as a table")
    args = parser.parse_args(argv)

    try:
        if args.command == "deck":
            write_deck(args.netlist, args.blocks, args.output, args.corner)
        else:
            report(args.netlist, args.blocks, args.log, args.rst, args.hold_rst)
    except (LeakageError, NetlistError, TableError) as error:
        print(f"leakage.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
