#!/usr/bin/env python3
# ============================================================================
# channel_plot.py  Channel waveform of one channel bench run
# ============================================================================
import argparse
import sys
from pathlib import Path

from record_tables import generator_line, tree_state


def read_trace(path):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    if header[:4] != ["time", "led_on", "read", "iout"]:
        raise SystemExit(f"{path}: columns {header} are not time led_on read iout")
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 100:
        raise SystemExit(f"{path}: {len(rows)} samples, too few for a waveform")
    return list(zip(*rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the channel waveform")
    parser.add_argument("trace", help="pulse.dat of a channel run")
    parser.add_argument("--png", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time, led_on, read, iout = read_trace(args.trace)
    time_us = [1e6 * t for t in time]

    # Output current and phases
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 4.0), dpi=80, sharex=True,
                                            gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time_us, [1e6 * i for i in iout], linewidth=0.8)
    top.axhline(1.0, color="black", linewidth=0.4, linestyle="--")
    top.set_ylabel("OUT current (uA)")
    top.grid(True, linewidth=0.3)
    bottom.plot(time_us, [v / args.vdd for v in read], linewidth=0.8, label="read")
    bottom.plot(time_us, [v / args.vdd for v in led_on], linewidth=0.8, label="led_on")
    bottom.set_ylabel("Phase")
    bottom.set_xlabel("Time (us)")
    bottom.legend(fontsize=7, loc="upper right")
    top.set_title("Channel at tt, 5 uA ambient, 1 uA LED pulses, extracted blocks\n"
                  + generator_line("channel-plot", "scripts/channel_plot.py", *tree_state()),
                  fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
