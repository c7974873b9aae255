#!/usr/bin/env python3
# ============================================================================
# loop_plot.py  Gain and phase of the track loop
# ============================================================================
import argparse
import sys

import numpy as np

import measure
from record_tables import generator_line, tree_state


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the track loop's return ratio")
    parser.add_argument("voltage", help="loop_voltage.dat of a loop run")
    parser.add_argument("current", help="loop_current.dat of the same run")
    parser.add_argument("--title", required=True, help="corner and input of the run")
    parser.add_argument("--png", required=True)
    args = parser.parse_args(argv)

    try:
        frequency, ratio = measure.return_ratio(args.voltage, args.current)
        figures = measure.loop_figures(args.voltage, args.current)
    except measure.MeasureError as error:
        print(f"loop_plot.py: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Gain and phase against frequency
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 4.5), dpi=80, sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(ratio)), linewidth=0.9)
    top.axhline(0.0, color="black", linewidth=0.4)
    top.set_ylabel("Loop gain (dB)")
    top.grid(True, which="both", linewidth=0.3)
    bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(ratio))), linewidth=0.9)
    bottom.axhline(-180.0, color="black", linewidth=0.4)
    bottom.axvline(figures["crossover_khz"] * 1e3, color="grey", linewidth=0.6, linestyle="--")
    bottom.set_ylabel("Phase (degrees)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title(f"Track loop return ratio, {args.title}, extracted core: phase margin "
                  f"{figures['phase_margin_deg']:.1f} degrees at "
                  f"{figures['crossover_khz']:.0f} kHz\n"
                  + generator_line("loop-plot", "scripts/loop_plot.py", *tree_state()),
                  fontsize=7)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
