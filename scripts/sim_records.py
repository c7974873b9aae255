#!/usr/bin/env python3
# ============================================================================
# sim_records.py  Noise and headroom tables from signoff sim runs
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

from record_tables import (TableError, provenance, replace_files, rst_text, significant,
                           tree_state)

LOGS    = ("run.log", "post.log")
DEVICES = [("m2", "M2"), ("m2c", "M2C"), ("m3", "M3"), ("m3c", "M3C"), ("m4", "M4"),
           ("m4c", "M4C")]

NOISE_FIGURES    = ["g_noise_uv", "held_noise_na", "out_100hz_pa", "out_1khz_pa",
                    "out_10khz_pa", "out_100khz_pa", "out_noise_na", "g_band_noise_uv",
                    "band_noise_pa", "held_band_noise_pa", "shot_band_pa"]
HEADROOM_FIGURES = [f"{device}_margin_{phase}_mv" for device, _ in DEVICES
                    for phase in ("track", "read")] + ["x3_dump_track_na", "g_track"]


# ----------------------------------------------------------------------------
# Runs of one bench
# ----------------------------------------------------------------------------
def planned_runs(corners, sweeps):
    runs = [(corner, {}) for corner in corners]
    for name, values in sweeps:
        runs = [(corner, {**where, name: value}) for corner, where in runs for value in values]
    return runs


def folder_pattern(corner, names):
    return re.compile(re.escape(corner) + "".join(f"_{re.escape(name)}_([^_]+)"
                                                  for name in names))


def same_values(folder_values, where):
    try:
        return all(abs(float(text) - float(where[name])) <= 1e-9 * abs(float(where[name]))
                   for name, text in folder_values.items())
    except ValueError:
        return False


def run_folders(out, bench, corners, sweeps):
    spec = Path(out) / "spec" / bench
    if not spec.is_dir():
        raise TableError(f"{spec}: no such folder")
    names = [name for name, _ in sweeps]
    folders = sorted(path for path in spec.iterdir() if path.is_dir())

    found = []
    for corner, where in planned_runs(corners, sweeps):
        pattern = folder_pattern(corner, names)
        matches = []
        for folder in folders:
            match = pattern.fullmatch(folder.name)
            if match and same_values(dict(zip(names, match.groups())), where):
                matches.append(folder)
        label = " ".join([corner, *(f"{name}={value}" for name, value in where.items())])
        if len(matches) != 1:
            raise TableError(f"{spec}: {len(matches)} run folders for {label}, 1 expected")
        found.append((corner, where, matches[0]))

    extra = set(folders) - {folder for _, _, folder in found}
    if extra:
        raise TableError(f"{spec}: run folders not planned: "
                         f"{', '.join(sorted(folder.name for folder in extra))}")
    return found


def read_figures(folder, names):
    # A figure must appear exactly once among the run's logs. ngspice keeps
    # the old value of a failed .meas, so a repeated name is not trusted.
    lines = []
    for log in LOGS:
        path = folder / log
        if path.exists():
            lines += [(path, line) for line in path.read_text(errors="replace").splitlines()]
    if not lines:
        raise TableError(f"{folder}: no {' or '.join(LOGS)}")

    figures = {}
    for name in names:
        pattern = re.compile(rf"^{name}\s*=\s*(\S+)")
        values = []
        for path, line in lines:
            if not re.match(rf"^{name}\s*=", line):
                continue
            match = pattern.match(line)
            try:
                value = float(match.group(1)) if match else None
            except ValueError:
                value = None
            if value is None or value != value or abs(value) == float("inf"):
                raise TableError(f"{path}: line does not parse: {line!r}")
            values.append(value)
        if len(values) != 1:
            raise TableError(f"{folder}: {len(values)} values of {name}, 1 expected")
        figures[name] = values[0]
    return figures


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def microamps(where):
    return f"{float(where['iin']) * 1e6:g} uA"


NOISE_HEADER = ["Corner", "Input", "G", "Held", "100 Hz", "1 kHz", "10 kHz", "100 kHz",
                "Total", "Band G", "Band", "Held band", "Shot band"]


def noise_rows(runs):
    return [[corner, microamps(where), *(significant(figures[name]) for name in NOISE_FIGURES)]
            for corner, where, figures in runs]


HEADROOM_HEADER = ["Corner", "Input", *(label for _, label in DEVICES), "Least",
                   "X3 dump", "G"]


def headroom_rows(runs):
    rows = []
    for corner, where, figures in runs:
        margins = [min(figures[f"{device}_margin_track_mv"], figures[f"{device}_margin_read_mv"])
                   for device, _ in DEVICES]
        least = min(range(len(DEVICES)), key=lambda index: margins[index])
        rows.append([corner, microamps(where), *(f"{margin:.1f}" for margin in margins),
                     f"{margins[least]:.1f} ({DEVICES[least][1]})",
                     f"{figures['x3_dump_track_na']:.2g}", f"{figures['g_track']:.3f}"])
    return rows


RECORDS = {"noise":    ("noise", NOISE_FIGURES, NOISE_HEADER, noise_rows),
           "headroom": ("headroom", HEADROOM_FIGURES, HEADROOM_HEADER, headroom_rows)}


def write_record(record, out, corners, sweeps, rst):
    bench, names, header, render = RECORDS[record]
    runs = [(corner, where, read_figures(folder, names))
            for corner, where, folder in run_folders(out, bench, corners, sweeps)]
    commit, clean = tree_state()
    comment = provenance(record, f"scripts/sim_records.py {record}", commit, clean,
                         f"the logs of signoff sim in {out}")
    replace_files({rst: rst_text(comment, header, render(runs))})
    print(f"sim_records.py {record}: {len(runs)} runs into {rst}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def sweep(text):
    name, _, values = text.partition("=")
    if not name or not values:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUES")
    return name, values.split(",")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise and headroom tables from signoff sim")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--out", required=True, help="the --out folder of signoff sim")
    parser.add_argument("--corner", required=True, help="the corners that were run")
    parser.add_argument("--at", type=sweep, action="append", default=[],
                        help="the sweep that was run, as NAME=VALUES")
    parser.add_argument("--rst", required=True)
    args = parser.parse_args(argv)

    names = [name for name, _ in args.at]
    if "iin" not in names or len(set(names)) != len(names):
        print("sim_records.py: --at iin=... is needed, and each name once", file=sys.stderr)
        return 1
    try:
        write_record(args.record, args.out, args.corner.split(","), args.at, Path(args.rst))
    except TableError as error:
        print(f"sim_records.py {args.record}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
