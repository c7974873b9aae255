#!/usr/bin/env python3
# ============================================================================
# fake_signoff.py  Stand-in for signoff sim that replays a case file
# ============================================================================
import os
import sys
from pathlib import Path

# Blocks of the case file begin with "== CONFIG BENCH CORNER", where CONFIG
# is the stem of the configuration or *, and hold the lines to print.
arguments = sys.argv[1:]
if arguments[:1] != ["sim"]:
    sys.exit(2)
config, bench = Path(arguments[1]).stem, arguments[2]
corners = arguments[arguments.index("--corner") + 1].split(",")

blocks, current = {}, None
for line in Path(os.environ["FAKE_SIGNOFF_CASE"]).read_text().splitlines():
    if line.startswith("== "):
        current = tuple(line.split()[1:])
        blocks[current] = []
    elif current:
        blocks[current].append(line)

status = 0
for corner in corners:
    lines = blocks.get((config, bench, corner), blocks.get(("*", bench, corner)))
    if lines is None:
        status = 1
        continue
    for line in lines:
        if line == "exit 1":
            status = 1
        else:
            print(line)
sys.exit(status)
