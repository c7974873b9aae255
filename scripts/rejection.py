#!/usr/bin/env python3
# ============================================================================
# rejection.py  Rejection of an ambient that changes during the hold
# ============================================================================
import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import model
import model_records
import record_runs
import record_tables
from netlists import NetlistError, read_figures

CONFIG  = "signoff/ambient_memory.toml"
BENCH   = "rejection"
TOP     = "memory_model_ambient_tb"
CORNERS = model_records.CORNERS
TARGET  = "rejection"
PROGRAM = "scripts/rejection.py"

# Ambient and pulse
AMBIENT     = 5e-6
AMPLITUDE   = 2e-6
PULSE       = 1e-6
FREQUENCIES = (10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000)
PHASES      = 16

# Window of the pulse figure, from the sampling edge, as the model's
# testbench takes it from the channel bench
WINDOW_START = 49.75e-6
WINDOW_STOP  = 97.5e-6

# A to B spread of the pair
# One sigma of a channel's pulse gain (M1 and M2) and of its held copy (M3
# and M4), from the channel bench on 30 seeds at tt on the schematic of
# commit 330594b: pulse1 - residue1 spreads by 8.40 nA on the 1 uA pulse,
# and residue1 by 16.1 nA on 5 uA of ambient.
GAIN_SIGMA    = 8.40e-3
HELD_SIGMA    = 3.23e-3
SPREAD_SOURCE = "the channel bench on 30 seeds at tt, schematic, commit 330594b"
SPREAD_SIGMAS = 3

# Cases of the sweep: channel B's gain spread and held spread, in sigmas
# of the A to B difference. The channel alone is A.
CASES = {"channel":     None,
         "pair_gain":   (1, 0),
         "pair_spread": (1, 1)}

# Transistor check
# The deck counts the sine's phase from the sampling edge of its first LED
# cycle, at SAMPLE_EDGE.
CHECK_CORNER      = "tt"
CHECK_FREQUENCIES = (100, 1000)
CHECK_PHASES      = (0, 90)
SAMPLE_EDGE       = 42.5e-6
EDGE_TOLERANCE    = 1.0
COMMERCIAL_DB     = 60

NANO = 1e-9


class RejectionError(Exception):
    pass


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def rejection_db(amplitude, residue):
    if residue == 0:
        raise RejectionError("a residue of exactly zero has no rejection in dB")
    return 20 * math.log10(amplitude / abs(residue))


def worst_residue(residues):
    # Largest residue in magnitude, with its phase index
    index = max(range(len(residues)), key=lambda k: abs(residues[k]))
    return index, residues[index]


def phase_degrees(index, phases):
    return 360 * index / phases


def pair_residues(channel_a, channel_b):
    # OUT_A - OUT_B at each phase
    if len(channel_a) != len(channel_b):
        raise RejectionError(f"{len(channel_a)} phases of A against {len(channel_b)} of B")
    return [a - b for a, b in zip(channel_a, channel_b)]


def ab_spread(sigma, sigmas=SPREAD_SIGMAS):
    # Difference of two independent channels
    return sigmas * math.sqrt(2) * sigma


def channel_spread(runs, ambient=AMBIENT, pulse=PULSE):
    # One sigma of the pulse gain and of the held copy, as shares, from the
    # figures of a channel run on seeds. residue1 is the held ambient's error
    # when the LED is off, and pulse1 less it is the pulse alone.
    if len(runs) < 3:
        raise RejectionError(f"{len(runs)} seeds, at least 3 are needed for a sigma")
    gains = [(run["pulse1_na"] - run["residue1_na"]) * NANO for run in runs]
    helds = [run["residue1_na"] * NANO for run in runs]
    return statistics.stdev(gains) / pulse, statistics.stdev(helds) / ambient


def quadrature(at_zero, at_ninety):
    # Largest value of a residue that is a sine in the phase
    return math.hypot(at_zero, at_ninety)


def edge_phase_error(edge, frequency, nominal=SAMPLE_EDGE):
    return 360 * frequency * (edge - nominal)


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def model_arguments(frequency, phases, gain=1.0, held_spread=0.0):
    return [f"+ambient={AMBIENT:.9e}", f"+amplitude={AMPLITUDE:.9e}",
            f"+frequency={frequency:.9e}", f"+pulse={PULSE:.9e}", f"+gain={gain:.9e}",
            f"+held_spread={held_spread:.9e}", f"+phases={phases}"]


def read_residues(text, phases, source="model run"):
    if not re.search(rf"^{TOP}: done$", text, re.MULTILINE):
        raise RejectionError(f"{source} did not finish: {text.strip()[-200:]}")
    names = [f"residue_{k}_a" for k in range(phases)]
    try:
        figures = read_figures(text, names, source)
    except NetlistError as error:
        raise RejectionError(str(error)) from None
    return [figures[name] for name in names]


def model_residues(binary, frequency, phases=PHASES, gain=1.0, held_spread=0.0):
    result = subprocess.run(["vvp", "-n", str(binary),
                             *model_arguments(frequency, phases, gain, held_spread)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise RejectionError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    return read_residues(result.stdout, phases, f"model run at {frequency:g} Hz")


def corner_binary(out, corner):
    folder = Path(out) / corner
    try:
        parameters = model.read_parameters(folder / model.PARAMETER_FILE)
        return model.compile_model(folder, parameters, name="ambient", top=TOP)
    except NetlistError as error:
        raise RejectionError(f"{corner}: {error}") from None


# ----------------------------------------------------------------------------
# CSV files
# ----------------------------------------------------------------------------
def write_csv(path, header, rows, notes):
    # Generator line, then the notes as "# name = value"
    commit, clean = record_tables.tree_state()
    with open(path, "w", newline="") as handle:
        handle.write(f"# {record_tables.generator_line(TARGET, PROGRAM, commit, clean)}\n")
        for name, value in notes.items():
            handle.write(f"# {name} = {value}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def read_csv(path, columns):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RejectionError(f"{path}: {error.strerror or error}") from None
    if not lines or not lines[0].startswith("# "):
        raise RejectionError(f"{path}: no generator line")
    source = record_tables.parse_generator(lines[0][2:])
    if not source or source[0] != TARGET:
        raise RejectionError(f"{path}: first line does not name make {TARGET}: {lines[0]!r}")
    notes = {}
    for line in lines[1:]:
        match = re.fullmatch(r"# (\w+) = (.*)", line)
        if match:
            notes[match.group(1)] = match.group(2)
    rows = list(csv.reader(line for line in lines[1:] if not line.startswith("#")))
    if len(rows) < 2:
        raise RejectionError(f"{path}: no data rows")
    header, body = rows[0], rows[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise RejectionError(f"{path}: no column {', '.join(missing)}")
    table = []
    for number, row in enumerate(body, start=1):
        if len(row) != len(header):
            raise RejectionError(f"{path}: data row {number} does not parse: {','.join(row)!r}")
        table.append(dict(zip(header, row)))
    return source, notes, table


# ----------------------------------------------------------------------------
# Model parameters per corner
# ----------------------------------------------------------------------------
def parameters(args):
    header = ["corner", "status", "netlist", "agreement_pp", "model_cg_pf"]
    rows, failures = [], []
    for corner in CORNERS:
        try:
            figures, verdict, _ = model_records.bench_corner(
                args.signoff, corner, Path(args.out) / corner, schematic=args.schematic)
        except model_records.RecordError as error:
            rows.append([corner, "failed", args.netlist, "failed", "failed"])
            failures.append(f"{corner}: {error.args[0]}")
            continue
        status = "met" if verdict.startswith("row model_agreement, met") else "not met"
        if status != "met":
            failures.append(f"{corner}: {verdict}")
        rows.append([corner, status, args.netlist, f"{figures['agreement_pp']:.6g}",
                     f"{figures['model_cg_pf']:.6g}"])
    write_csv(Path(args.out) / "model.csv", header, rows, {})
    for failure in failures:
        print(f"rejection.py parameters: {failure}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
def spread_of(args):
    if not args.seeds:
        return GAIN_SIGMA, HELD_SIGMA, SPREAD_SOURCE
    folders = sorted(path for path in Path(args.seeds).glob("*_sample_*") if path.is_dir())
    runs = []
    for folder in folders:
        try:
            text = (folder / "post.log").read_text()
            runs.append(read_figures(text, ["pulse1_na", "residue1_na"], folder / "post.log"))
        except (OSError, NetlistError) as error:
            raise RejectionError(f"{folder}: {error}") from None
    gain, held = channel_spread(runs)
    return gain, held, f"the channel bench on {len(runs)} seeds in {args.seeds}"


def corner_cases(binary, frequency, spreads):
    # Residues of channel A and of each channel B at every phase
    gain_spread, held_spread = spreads
    channel_a = model_residues(binary, frequency)
    found = {}
    for case, sigmas in CASES.items():
        if sigmas is None:
            found[case] = channel_a
            continue
        channel_b = model_residues(binary, frequency, gain=1 + sigmas[0] * gain_spread,
                                   held_spread=sigmas[1] * held_spread)
        found[case] = pair_residues(channel_a, channel_b)
    return found


def sweep(args):
    gain_sigma, held_sigma, source = spread_of(args)
    spreads = (ab_spread(gain_sigma), ab_spread(held_sigma))
    netlists = {row["corner"]: row["netlist"]
                for row in read_csv(Path(args.out) / "model.csv", ["corner", "netlist"])[2]}

    header = ["corner", "frequency_hz", "case", "worst_na", "worst_phase_deg", "rejection_db",
              *(f"residue_{k}_na" for k in range(PHASES))]
    rows, failures = [], []
    for corner in CORNERS:
        try:
            binary = corner_binary(args.out, corner)
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                results = list(pool.map(lambda frequency: corner_cases(binary, frequency, spreads),
                                        FREQUENCIES))
        except RejectionError as error:
            failures.append(f"{corner}: {error}")
            rows += [[corner, f"{frequency:g}", case, "failed", "failed", "failed",
                      *(["failed"] * PHASES)] for frequency in FREQUENCIES for case in CASES]
            continue
        for frequency, cases in zip(FREQUENCIES, results):
            for case, residues in cases.items():
                index, worst = worst_residue(residues)
                rows.append([corner, f"{frequency:g}", case, f"{worst / NANO:.6g}",
                             f"{phase_degrees(index, PHASES):g}",
                             f"{rejection_db(AMPLITUDE, worst):.4f}",
                             *(f"{residue / NANO:.6g}" for residue in residues)])

    notes = {"gain_spread_pct": f"{spreads[0] * 100:.4g}",
             "held_spread_pct": f"{spreads[1] * 100:.4g}",
             "gain_sigma_pct": f"{gain_sigma * 100:.4g}",
             "held_sigma_pct": f"{held_sigma * 100:.4g}",
             "spread_source": source,
             "netlist": ",".join(sorted(set(netlists.get(corner, "none") for corner in CORNERS)))}
    write_csv(Path(args.out) / "sweep.csv", header, rows, notes)
    for failure in failures:
        print(f"rejection.py sweep: {failure}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Transistor check
# ----------------------------------------------------------------------------
def check_folder(out, run):
    name = "_".join([run.corner, *(f"{key}_{value}" for key, value in run.where.items())])
    return Path(out) / "spec" / BENCH / name


def sample_edge(folder):
    try:
        record = measure.read_record(folder / "pulse.dat", ["track"])
    except measure.MeasureError as error:
        raise RejectionError(f"{folder}/pulse.dat: {error}") from None
    _, falls = measure.edges(record["time"], record["track"], record["track"].max() / 2)
    if not falls:
        raise RejectionError(f"{folder}/pulse.dat: track does not fall")
    return falls[0]


def transistor_runs(args, out):
    at = [("amplitude", ["0", f"{AMPLITUDE * 1e6:g}"]),
          ("frequency", [f"{frequency:g}" for frequency in CHECK_FREQUENCIES]),
          ("phase", [f"{phase:g}" for phase in CHECK_PHASES])]
    result = record_runs.simulate(args.signoff, CONFIG, BENCH, out, [CHECK_CORNER], args.jobs,
                                  at=at, schematic=args.schematic)
    planned = 2 * len(CHECK_FREQUENCIES) * len(CHECK_PHASES)
    if result.status != 0 or len(result.runs) != planned:
        raise RejectionError(f"signoff sim exited with {result.status} and printed "
                             f"{len(result.runs)} of {planned} runs; see {out}.log")
    # signoff's own line rounds each figure to five digits, so the window
    # means are read back from the post script's log at full length.
    found = {}
    for run in result.runs:
        figures = {} if run.message else record_runs.folder_figures(out, run)
        if "pulse1_na" not in figures:
            raise RejectionError(f"{run.bench} {run.corner} {run.where}: "
                                 f"{run.message or 'no pulse1_na'}")
        key = (float(run.where["amplitude"]), float(run.where["frequency"]),
               float(run.where["phase"]))
        found[key] = (figures["pulse1_na"] * NANO, sample_edge(check_folder(out, run)))
    return found


def check(args):
    out = Path(args.out)
    found = transistor_runs(args, out / "check")
    binary = corner_binary(args.out, CHECK_CORNER)
    amplitude_ua = float(f"{AMPLITUDE * 1e6:g}")

    header = ["frequency_hz", "phase_deg", "netlist", "edge_us", "edge_phase_deg",
              "transistor_na", "model_na", "difference_na"]
    rows, failures = [], []
    for frequency in CHECK_FREQUENCIES:
        quarters = model_residues(binary, frequency, phases=4)
        for phase in CHECK_PHASES:
            if phase % 90:
                raise RejectionError(f"check phase {phase} is not a multiple of 90 degrees")
            with_sine, edge = found[(amplitude_ua, float(frequency), float(phase))]
            without_sine, _ = found[(0.0, float(frequency), float(phase))]
            transistor = with_sine - without_sine
            modelled = quarters[phase // 90]
            error = edge_phase_error(edge, frequency)
            if abs(error) > EDGE_TOLERANCE:
                failures.append(f"{frequency:g} Hz, {phase:g} degrees: the sampling edge at "
                                f"{edge * 1e6:.4f} us is {error:.2f} degrees off the deck's phase")
            rows.append([f"{frequency:g}", f"{phase:g}", args.netlist, f"{edge * 1e6:.5f}",
                         f"{error:.4f}", f"{transistor / NANO:.6g}", f"{modelled / NANO:.6g}",
                         f"{(transistor - modelled) / NANO:.4g}"])
    write_csv(out / "check.csv", header, rows, {"corner": CHECK_CORNER})
    for failure in failures:
        print(f"rejection.py check: {failure}", file=sys.stderr)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def decibels(cell):
    return cell if cell == "failed" else f"{float(cell):.1f}"


def corner_table(sweep_rows, case):
    cells = {(row["frequency_hz"], row["corner"]): row["rejection_db"]
             for row in sweep_rows if row["case"] == case}
    table = []
    for frequency in FREQUENCIES:
        key = f"{frequency:g}"
        missing = [corner for corner in CORNERS if (key, corner) not in cells]
        if missing:
            raise RejectionError(f"sweep.csv: no {case} at {key} Hz for {', '.join(missing)}")
        table.append([frequency_label(frequency),
                      *(decibels(cells[(key, corner)]) for corner in CORNERS)])
    return table


def frequency_label(frequency):
    return f"{frequency / 1000:g} kHz" if frequency >= 1000 else f"{frequency:g} Hz"


def check_table(check_rows):
    table = []
    for row in check_rows:
        frequency = float(row["frequency_hz"])
        table.append([frequency_label(frequency), f"{float(row['phase_deg']):g}",
                      f"{float(row['transistor_na']):.1f}", f"{float(row['model_na']):.1f}",
                      f"{float(row['difference_na']):+.2f}"])
    return table


def common_source(sources):
    stamps = {(commit, clean) for _, commit, clean in sources}
    if len(stamps) != 1:
        raise RejectionError("model.csv, sweep.csv and check.csv come from different commits "
                             f"or tree states: {sorted(stamps)}")
    return stamps.pop()


def rst(args):
    out = Path(args.out)
    model_source, _, model_rows = read_csv(out / "model.csv", ["corner", "status", "netlist"])
    sweep_source, notes, sweep_rows = read_csv(out / "sweep.csv", ["corner", "frequency_hz",
                                                                   "case", "rejection_db"])
    check_source, check_notes, check_rows = read_csv(
        out / "check.csv", ["frequency_hz", "phase_deg", "netlist", "transistor_na", "model_na",
                            "difference_na"])
    commit, clean = common_source([model_source, sweep_source, check_source])
    for name in ("gain_spread_pct", "held_spread_pct", "gain_sigma_pct", "held_sigma_pct",
                 "spread_source", "netlist"):
        if name not in notes:
            raise RejectionError(f"sweep.csv: no note {name}")
    failed = [row["corner"] for row in model_rows if row["status"] != "met"]

    corners = ", ".join(CORNERS)
    comment = record_tables.provenance(TARGET, PROGRAM, commit, clean,
                                       "model.csv, sweep.csv and check.csv")
    text = [f".. {comment}", ""]
    text += paragraph(
        f"The ambient is a sine of {AMPLITUDE * 1e6:g} uA on {AMBIENT * 1e6:g} uA with "
        f"{PULSE * 1e6:g} uA pulses, and each figure is 20 log10 of the sine's amplitude over "
        f"the largest change of the window mean of OUT that it causes, over {PHASES} phases of "
        f"the sine at the sampling edge. The window runs from {WINDOW_START * 1e6:g} to "
        f"{WINDOW_STOP * 1e6:g} us after the sampling edge, the second half of the channel "
        f"bench's LED window. The model takes each corner's parameters from the "
        f"model bench on the {notes['netlist']} netlist" +
        (f", which failed at {', '.join(failed)}" if failed else "") + ".")
    text += paragraph("The following table gives the rejection of one channel in dB.")
    text += record_tables.rst_table(["Frequency", *CORNERS],
                                    corner_table(sweep_rows, "channel")) + [""]
    text += paragraph(
        f"For the pair, channel B's pulse gain is {notes['gain_spread_pct']} % above A's, "
        f"three sigma of the A to B difference from a sigma of {notes['gain_sigma_pct']} % "
        f"in each channel ({notes['spread_source']}). The following table gives the "
        f"rejection of OUT_A - OUT_B in dB.")
    text += record_tables.rst_table(["Frequency", *CORNERS],
                                    corner_table(sweep_rows, "pair_gain")) + [""]
    text += paragraph(
        f"The held copy of M3 and M4 spreads too, by a sigma of {notes['held_sigma_pct']} % in "
        f"the same run. The following table gives the rejection of the pair in dB when B "
        f"also holds {notes['held_spread_pct']} % more than A.")
    text += record_tables.rst_table(["Frequency", *CORNERS],
                                    corner_table(sweep_rows, "pair_spread")) + [""]
    text += paragraph(
        f"The following table compares one channel of transistors ({check_rows[0]['netlist']} "
        f"netlist, {check_notes.get('corner', CHECK_CORNER)}) with the model, as the change of "
        f"the window mean in nA at one phase of the sine at the sampling edge.")
    text += record_tables.rst_table(["Frequency", "Phase (deg)", "Transistors", "Model",
                                     "Difference"], check_table(check_rows))
    try:
        record_tables.replace_files({args.rst: "\n".join(text) + "\n"})
    except record_tables.TableError as error:
        raise RejectionError(str(error)) from None
    print(f"rejection.py rst: {args.rst}")
    return 0


def paragraph(sentence, width=79):
    lines, line = [], ""
    for word in sentence.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------
LABELS = {"channel":     "one channel",
          "pair_gain":   "pair, gain spread",
          "pair_spread": "pair, gain and held spread"}


def plot(args):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    out = Path(args.out)
    source, notes, sweep_rows = read_csv(out / "sweep.csv", ["corner", "frequency_hz", "case",
                                                            "rejection_db"])
    _, _, check_rows = read_csv(out / "check.csv", ["frequency_hz", "phase_deg",
                                                    "transistor_na"])
    figure, axes = pyplot.subplots(figsize=(6.0, 4.0), dpi=80)
    for case, label in LABELS.items():
        worst, best = [], []
        for frequency in FREQUENCIES:
            values = [float(row["rejection_db"]) for row in sweep_rows
                      if row["case"] == case and float(row["frequency_hz"]) == frequency
                      and row["rejection_db"] != "failed"]
            if len(values) != len(CORNERS):
                raise RejectionError(f"sweep.csv: {len(values)} corners of {case} at "
                                     f"{frequency:g} Hz")
            worst.append(min(values))
            best.append(max(values))
        line, = axes.plot(FREQUENCIES, worst, marker="o", markersize=3,
                          label=f"{label}, worst corner")
        axes.fill_between(FREQUENCIES, worst, best, color=line.get_color(), alpha=0.15)

    # The transistor runs give the residue at 0 and 90 degrees, whose
    # quadrature sum is the largest over the phase.
    points = []
    for frequency in CHECK_FREQUENCIES:
        residues = {float(row["phase_deg"]): float(row["transistor_na"]) * NANO
                    for row in check_rows if float(row["frequency_hz"]) == frequency}
        if 0.0 in residues and 90.0 in residues:
            points.append((frequency, rejection_db(AMPLITUDE, quadrature(residues[0.0],
                                                                         residues[90.0]))))
    if points:
        axes.plot(*zip(*points), linestyle="none", marker="x", color="black",
                  label=f"one channel, transistors at {CHECK_CORNER}")
    axes.axhline(COMMERCIAL_DB, color="grey", linestyle="--", linewidth=0.8,
                 label=f"{COMMERCIAL_DB} dB quoted by commercial front ends")
    axes.set_xscale("log")
    axes.set_xlabel("Frequency of the ambient's change (Hz)")
    axes.set_ylabel("Rejection (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    axes.set_title(f"Rejection of a {AMPLITUDE * 1e6:g} uA sine on {AMBIENT * 1e6:g} uA, "
                   f"five corners (band), model on the {notes.get('netlist', '?')} netlist\n"
                   f"Generated by make {TARGET}-plot ({PROGRAM}) from the runs of commit "
                   f"{source[1]}",
                   fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Rejection of an ambient that changes "
                                                 "during the hold")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("parameters", "run the model bench at each corner"),
                       ("sweep", "run the model over frequency and phase"),
                       ("check", "run the transistor check and the model beside it"),
                       ("rst", "write the record's tables"),
                       ("plot", "plot the rejection against frequency")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--out", required=True)
    for name in ("parameters", "check"):
        commands.choices[name].add_argument("--signoff", default="signoff")
        commands.choices[name].add_argument("--netlist", choices=("schematic", "extracted"),
                                            required=True)
    for name in ("sweep", "check"):
        commands.choices[name].add_argument("-j", "--jobs", type=int, default=2)
    commands.choices["sweep"].add_argument("--seeds", help="run folder of a channel run on "
                                                           "seeds, in place of the stored spread")
    commands.choices["rst"].add_argument("--rst", required=True)
    commands.choices["plot"].add_argument("--png", required=True)
    args = parser.parse_args(argv)
    if hasattr(args, "netlist"):
        args.schematic = args.netlist == "schematic"

    actions = {"parameters": parameters, "sweep": sweep, "check": check, "rst": rst,
               "plot": plot}
    try:
        return actions[args.command](args)
    except (RejectionError, record_tables.TableError, record_runs.RecordError) as error:
        print(f"rejection.py {args.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
