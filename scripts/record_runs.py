# ============================================================================
# record_runs.py  Signoff runs and tables shared by the records
# ============================================================================
import math
import re
import shlex
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = Path("signoff/ambient_memory.toml")
LIMITS = Path("signoff/ambient_memory.limits.toml")

RUN_LINE = re.compile(r"^(\S+) (\S+)((?: [A-Za-z_]\w*=\S+)*): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")
FIGURE   = re.compile(r"([A-Za-z_]\w*)=(\S+)$")
LOG_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
MORE     = re.compile(r"^(.*) and \d+ more$")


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

