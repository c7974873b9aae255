#!/usr/bin/env python3
# ============================================================================
# results.py  Results tables of a clean clone's signoff run
# ============================================================================
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import record_tables
from record_tables import TableError, replace_files, rst_table, significant

CONFIGS     = ["memory_core", "ambient_memory", "channel_macro", "pair_macro"]
TABLE       = "build/signoff/{config}/spec/table.md"
COLUMNS     = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
BEGIN       = "<!-- results: begin -->"
END         = "<!-- results: end -->"
LEAD_IN     = {"memory_core": "The core's own configuration:",
               "ambient_memory": "The whole memory, on the drawn macro ambient_memory:",
               "channel_macro": "The drawn single-channel macro alone:",
               "pair_macro": "The drawn pair macro ambient_pair:"}
SEPARATOR   = re.compile(r"^\|(?:\s*:?-+:?\s*\|)+$")

VALUES      = "build/signoff/ambient_memory/spec/values.csv"
CONFIG_VALUES = "build/signoff/{config}/spec/values.csv"
VALUE_LINE  = ["row", "where", "value", "unit", "netlist"]
LIMITS      = "signoff/ambient_memory.limits.toml"
PULSE_LOG   = "build/signoff/ambient_memory/spec/overload/{corner}/post.log"
OVERLOAD    = "overload_recovery"
PULSES      = ["reference_error_na", "overload_error_na", "recovery_error_na"]
HEADINGS    = ["Corner", "Before, 5 uA", "Overload, 50 uA", "First after, 5 uA"]


class ResultsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables and run
# ----------------------------------------------------------------------------
def cells(line):
    return [cell.strip() for cell in line.strip()[1:-1].split("|")]


def read_table(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror or error}") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ResultsError(f"{path}: no table")
    if not lines[0].startswith("|") or cells(lines[0]) != COLUMNS:
        raise ResultsError(f"{path}: header is not {' | '.join(COLUMNS)}: {lines[0]!r}")
    if not SEPARATOR.match(lines[1]) or lines[1].count("|") != len(COLUMNS) + 1:
        raise ResultsError(f"{path}: line 2 is not the header's rule: {lines[1]!r}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        row = cells(line) if line.startswith("|") and line.rstrip().endswith("|") else None
        if row is None or len(row) != len(COLUMNS):
            raise ResultsError(f"{path}: line {number} does not parse: {line!r}")
        if not row[0] or not row[-1]:
            raise ResultsError(f"{path}: line {number} has no row name or status: {line!r}")
        rows.append(row)
    if not rows:
        raise ResultsError(f"{path}: the table has no rows")
    return rows


# ----------------------------------------------------------------------------
# Overload pulses
# ----------------------------------------------------------------------------
def run_corners(run):
    path = run / LIMITS
    try:
        with open(path, "rb") as stream:
            corners = [corner["name"] for corner in tomllib.load(stream)["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{path}: no corner list ({error})") from None
    if not corners:
        raise ResultsError(f"{path}: no corner list")
    return corners


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {text!r} is not a finite number")
    return value


def value_lines(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror or error}") from None
    if not lines or lines[0] != VALUE_LINE:
        raise ResultsError(f"{path}: header is not {','.join(VALUE_LINE)}")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_LINE):
            raise ResultsError(f"{path}: line {number} does not parse: {','.join(line)!r}")
        yield number, line


def condition_rows(path, row):
    # Every condition of one row in the order of the run, a 3sigma row's two
    # bounds in one cell
    conditions = {}
    for number, (name, where, value, unit, _) in value_lines(path):
        if name != row:
            continue
        number_value = finite(value, f"{path}: line {number}")
        units = conditions.setdefault(where, (unit, []))
        if units[0] != unit:
            raise ResultsError(f"{path}: line {number}: unit {unit!r} after {units[0]!r}")
        units[1].append(number_value)
    if not conditions:
        raise ResultsError(f"{path}: no value of row {row}")
    rows = []
    for where, (unit, values) in conditions.items():
        if len(values) > 2:
            raise ResultsError(f"{path}: {len(values)} values of {row} at {where}")
        text = " to ".join(significant(value) for value in sorted(values))
        rows.append([where, f"{text} {unit}".strip()])
    return rows


def recovery_values(path):
    values = {}
    for number, (row, where, value, unit, _) in value_lines(path):
        if row != OVERLOAD:
            continue
        if unit != "nA" or where in values:
            raise ResultsError(f"{path}: line {number}: {unit!r} where nA is expected, "
                               f"or a second value at {where}")
        values[where] = finite(value, f"{path}: line {number}")
    return values


def pulse_log(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ResultsError(f"{path}: {error.strerror or error}") from None
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if name.strip() in PULSES:
            if not equals or name.strip() in figures:
                raise ResultsError(f"{path}: line does not parse, or repeats: {line!r}")
            figures[name.strip()] = finite(value.strip(), f"{path}: {name.strip()}")
    missing = [name for name in PULSES if name not in figures]
    if missing:
        raise ResultsError(f"{path}: no {', '.join(missing)}")
    return figures


def overload_rows(run):
    corners = run_corners(run)
    values = recovery_values(run / VALUES)
    missing = [corner for corner in corners if corner not in values]
    if missing or len(values) != len(corners):
        raise ResultsError(f"{run / VALUES}: {OVERLOAD} at {', '.join(sorted(values))}, "
                           f"one value at each of {', '.join(corners)} expected")

    # The row's value and the pulse log of the same corner must agree, so
    # that the three columns are known to come from one run.
    rows = []
    for corner in corners:
        figures = pulse_log(run / PULSE_LOG.format(corner=corner))
        if not math.isclose(figures["recovery_error_na"], values[corner], rel_tol=1e-3,
                            abs_tol=1e-3):
            raise ResultsError(f"{corner}: recovery_error_na {figures['recovery_error_na']:g} "
                               f"in the pulse log against {values[corner]:g} in values.csv")
        rows.append([corner, *(f"{significant(figures[name])} nA" for name in PULSES)])
    return rows


# ----------------------------------------------------------------------------
# Generated text
# ----------------------------------------------------------------------------
def provenance(commit, clean, source="the spec/table.md files"):
    return record_tables.provenance("results", "scripts/results.py", commit, clean,
                                    f"{source} of a signoff run in a clone")


def markdown(tables, commit, clean):
    lines = [BEGIN, f"<!-- {provenance(commit, clean)} -->"]
    for config, rows in tables.items():
        lines += ["", LEAD_IN[config], "", "| " + " | ".join(COLUMNS) + " |",
                  "|" + "---|" * len(COLUMNS)]
        lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", END]
    return lines


def rst(tables, commit, clean):
    tree = "a clean tree" if clean else "a tree with uncommitted changes"
    lines = [f".. {provenance(commit, clean)}", ""]
    first = True
    for config, rows in tables.items():
        run = f"the signoff run of commit {commit} ({tree})" if first else "the same run"
        lines += [f"The following table gives spec/table.md of signoff/{config}.toml from "
                  f"{run}.", "", *rst_table(COLUMNS, rows), ""]
        first = False
    return lines


def overload_rst(rows, commit, clean):
    comment = provenance(commit, clean, "spec/values.csv and the overload pulse logs")
    return "\n".join([f".. {comment}", "", *rst_table(HEADINGS, rows)]) + "\n"


def readme_text(text, section):
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise ResultsError(f"README: {len(begins)} begin and {len(ends)} end markers, "
                           "one of each in order expected")
    return "\n".join(lines[:begins[0]] + section + lines[ends[0] + 1:]) + "\n"


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def condition_rst(row, rows, commit, clean):
    comment = provenance(commit, clean, f"spec/values.csv, row {row},")
    return "\n".join([f".. {comment}", "", *rst_table(["Condition", "Value"], rows)]) + "\n"


def generate(run, readme, rst_path, overload_path, conditions=()):
    run = Path(run)
    tables = {config: read_table(run / TABLE.format(config=config)) for config in CONFIGS}
    overload = overload_rows(run)
    by_row = {row: condition_rows(run / CONFIG_VALUES.format(config=config), row)
              for config, row, _ in conditions}
    commit, clean = record_tables.tree_state(run)
    try:
        old = readme.read_text()
    except OSError as error:
        raise ResultsError(f"{readme}: {error.strerror or error}") from None
    replace_files({readme: readme_text(old, markdown(tables, commit, clean)),
                   rst_path: "\n".join(rst(tables, commit, clean)).rstrip("\n") + "\n",
                   overload_path: overload_rst(overload, commit, clean),
                   **{path: condition_rst(row, by_row[row], commit, clean)
                      for _, row, path in conditions}})
    state = "clean" if clean else "with uncommitted changes"
    print(f"results: {sum(map(len, tables.values()))} rows and {len(overload)} overload "
          f"corners of commit {commit} ({state}) into {readme}, {rst_path} and {overload_path}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def condition(text):
    # A row of another configuration than ambient_memory is CONFIG:ROW.
    name, equals, path = text.partition("=")
    config, colon, row = name.rpartition(":")
    config = config if colon else "ambient_memory"
    if not equals or not re.fullmatch(r"\w+", row) or config not in CONFIGS or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not [CONFIG:]ROW=PATH")
    return config, row, Path(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Results tables of a clean clone's signoff run")
    parser.add_argument("--run", required=True, help="root of the clone that ran signoff")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--rst", default="doc/results.rst")
    parser.add_argument("--overload", default="doc/results_overload.rst")
    parser.add_argument("--condition", type=condition, action="append", default=[],
                        metavar="[CONFIG:]ROW=PATH", help="every condition of one row, as a table")
    args = parser.parse_args(argv)

    try:
        generate(args.run, Path(args.readme), Path(args.rst), Path(args.overload),
                 args.condition)
    except (ResultsError, TableError) as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
