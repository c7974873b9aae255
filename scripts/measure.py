#!/usr/bin/env python3
# ============================================================================
# measure.py  Pulse, pair, charge, settling, overshoot and loop figures
# ============================================================================
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

PICO         = 1e-12
NANO         = 1e-9
MICRO        = 1e-6
RESIDUE_SPAN = 0.5e-6
HELD_SPAN    = 2e-6
EDGE_GUARD   = 0.5e-6
TRACK_FILE   = re.compile(r"track_([A-Za-z0-9]+)_.+\.dat")
PICK         = re.compile(r"([a-z][a-z0-9_]*)=([0-9]+)")
WINDOWS      = re.compile(r"[0-9]+(,[0-9]+)*")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------
def read_record(path, names, scale="time"):
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(error.strerror or str(error)) from None
    if not lines:
        raise MeasureError("empty file")

    header = lines[0].split()
    wanted = [scale, *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)} in header {header}")
    if len(set(header)) != len(header):
        raise MeasureError(f"repeated column name in header {header}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"line {number} does not parse: {line.strip()!r}") from None
        if len(values) != len(header):
            raise MeasureError(f"line {number} has {len(values)} fields, header has {len(header)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"line {number} holds a value that is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise MeasureError("fewer than two samples")
    data = np.array(rows)
    record = {name: data[:, header.index(name)] for name in wanted}
    if np.any(np.diff(record[scale]) < 0) or record[scale][-1] <= record[scale][0]:
        raise MeasureError(f"{scale} does not increase")
    return record


# ----------------------------------------------------------------------------
# Waveform primitives
# ----------------------------------------------------------------------------
def edges(time, signal, level):
    above = signal > level
    rises, falls = [], []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
        crossing = float(time[i] + fraction * (time[i + 1] - time[i]))
        (rises if above[i + 1] else falls).append(crossing)
    return rises, falls


def high_windows(rises, falls):
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later:
            windows.append((rise, later[0]))
    return windows


def logic_level(signal, vdd):
    # Without --vdd the rail is read from the signal itself, since a logic
    # signal of these benches swings from 0 to vdd.
    return (vdd if vdd is not None else float(signal.max())) / 2


def mean(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start / MICRO:.4g} to {stop / MICRO:.4g} us "
                           f"is not inside the record")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([ends[0]], values[inside], [ends[1]]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1])) / 2 / (stop - start))


# ----------------------------------------------------------------------------
# Channel pulse and ambient residue
# ----------------------------------------------------------------------------
def led_windows(record, vdd, pulses):
    led = high_windows(*edges(record["time"], record["led_on"], vdd / 2))
    if len(led) != pulses:
        raise MeasureError(f"{len(led)} complete LED windows, {pulses} expected")
    return led


def window_means(record, led, values):
    # Mean over the second half of each LED window
    return [mean(record["time"], values, (rise + fall) / 2, fall) for rise, fall in led]


def pulse_figures(path, vdd, pulses, pulse_amps, picks=(), current="iout"):
    record = read_record(path, ["led_on", "read", current])
    time, iout = record["time"], record[current]
    led = led_windows(record, vdd, pulses)
    _, read_falls = edges(time, record["read"], vdd / 2)

    figures = {}
    errors = []
    for k, level in enumerate(window_means(record, led, iout), start=1):
        figures[f"pulse{k}_na"] = level / NANO
        errors.append((level - pulse_amps) / NANO)
    worst = max(errors, key=abs)
    figures["pulse_error_na"] = abs(worst)
    figures["pulse_error_signed_na"] = worst
    errors = [abs(error) for error in errors]
    for name, number in picks:
        figures[f"{name}_error_na"] = errors[number - 1]

    residues = []
    for k, (_, fall) in enumerate(led, start=1):
        after = [t for t in read_falls if t > fall]
        if not after:
            raise MeasureError(f"read does not fall after LED window {k}")
        if after[0] - RESIDUE_SPAN < fall:
            raise MeasureError(f"read falls within 0.5 us of the end of LED window {k}")
        residue = mean(time, iout, after[0] - RESIDUE_SPAN, after[0]) / NANO
        figures[f"residue{k}_na"] = residue
        residues.append(abs(residue))
    figures["residue_na"] = max(residues)
    return figures


# ----------------------------------------------------------------------------
# Pseudo-differential pair
# ----------------------------------------------------------------------------
SIDES = ("a", "b")


def pair_figures(path, vdd, pulses, pulse_amps):
    figures = {}
    for side, amps in zip(SIDES, pulse_amps):
        found = pulse_figures(path, vdd, pulses, amps, current=f"iout_{side}")
        figures.update({f"{side}_{name}": value for name, value in found.items()})
    worst = max(SIDES, key=lambda side: figures[f"{side}_pulse_error_na"])
    figures["pulse_error_na"] = figures[f"{worst}_pulse_error_na"]
    figures["pulse_error_signed_na"] = figures[f"{worst}_pulse_error_signed_na"]
    return figures


def side_means(path, vdd, pulses, extra=()):
    # Window means of OUT_A, OUT_B and OUT_A - OUT_B, with the record and
    # its LED windows for a caller that reads the extra columns too
    record = read_record(path, ["led_on", "iout_a", "iout_b", *extra])
    led = led_windows(record, vdd, pulses)
    means = {"a": window_means(record, led, record["iout_a"]),
             "b": window_means(record, led, record["iout_b"]),
             "difference": window_means(record, led, record["iout_a"] - record["iout_b"])}
    return means, record, led


def signed_worst(values):
    return max(values, key=abs)


def offset_figures(path, vdd, pulses):
    means = side_means(path, vdd, pulses)[0]["difference"]
    figures = {f"offset{k}_na": value / NANO for k, value in enumerate(means, start=1)}
    figures["offset_na"] = sum(means) / len(means) / NANO
    return figures


def flicker_figures(path, vdd, pulses, steady, flicker, least_move):
    # Each window under flicker is compared with the steady window of the
    # same place in its list.
    means, record, led = side_means(path, vdd, pulses, extra=["ambient_a"])
    moves = {name: [(values[after - 1] - values[before - 1]) / NANO
                    for before, after in zip(steady, flicker)]
             for name, values in means.items()}

    figures = {}
    for k in range(len(steady)):
        figures[f"residue{k + 1}_na"] = moves["difference"][k]
        for side in SIDES:
            figures[f"{side}_drift{k + 1}_na"] = moves[side][k]
    residue = signed_worst(moves["difference"])
    figures["residue_na"] = abs(residue)
    figures["residue_signed_na"] = residue
    for side in SIDES:
        figures[f"{side}_drift_na"] = abs(signed_worst(moves[side]))

    # A flicker that is not there would pass any limit on the residue, so
    # in every window under flicker the ambient must leave the mean of its
    # steady window by least_move somewhere. The drift of each output
    # serves only the phase that moves the ambient over the hold.
    time, ambient = record["time"], record["ambient_a"]
    reach = []
    for before, after in zip(steady, flicker):
        level = mean(time, ambient, *led[before - 1])
        inside = (time >= led[after - 1][0]) & (time <= led[after - 1][1])
        reach.append(float(np.max(np.abs(ambient[inside] - level))))
    figures["ambient_move_ua"] = min(reach) / 1e-6
    if min(reach) < least_move:
        raise MeasureError(f"the flicker moves the ambient of a window by only "
                           f"{min(reach) / 1e-6:.4g} uA, under the {least_move / 1e-6:.4g} uA "
                           "asked for")
    return figures


def crosstalk_figures(path, vdd, pulses):
    # OUT_B's window mean in the last LED window against the one before it.
    # The windows ahead of them let the shared lines settle from the
    # operating point.
    means = [value / NANO for value in side_means(path, vdd, pulses)[0]["b"]]
    change = means[-1] - means[-2]
    figures = {f"b_window{k}_na": value for k, value in enumerate(means, start=1)}
    figures.update({"crosstalk_na": abs(change), "crosstalk_signed_na": change})
    return figures


# ----------------------------------------------------------------------------
# Pulse charge in darkness
# ----------------------------------------------------------------------------
def integral(time, values, start, stop):
    return mean(time, values, start, stop) * (stop - start)


def read_charges(path, vdd, windows):
    record = read_record(path, ["led_on", "read", "iout"])
    time = record["time"]
    reads = high_windows(*edges(time, record["read"], vdd / 2))
    led_rises, _ = edges(time, record["led_on"], vdd / 2)
    found = [(start, stop) for start, stop in reads
             if any(start < rise < stop for rise in led_rises)]
    if len(found) != windows:
        raise MeasureError(f"{len(found)} complete read windows with an LED window, "
                           f"{windows} expected")
    return [integral(time, record["iout"], start, stop) for start, stop in found]


def charge_figures(path, vdd, windows, dark, ambient):
    # Each group is a blank window, read without a pulse, and then the
    # pulse windows at the same ambient.
    charges = read_charges(path, vdd, windows)
    groups = {}
    for name, (blank, *pulses) in (("dark", dark), ("ambient", ambient)):
        groups[name] = [charges[k - 1] - charges[blank - 1] for k in pulses]

    figures = {}
    worst = None
    for k, (in_dark, in_ambient) in enumerate(zip(groups["dark"], groups["ambient"]), start=1):
        if not in_ambient > 0:
            raise MeasureError(f"pulse {k} carries no charge at the reference ambient")
        error = (in_dark / in_ambient - 1) * 100
        figures[f"dark_charge{k}_pc"] = in_dark / PICO
        figures[f"ambient_charge{k}_pc"] = in_ambient / PICO
        figures[f"charge_error{k}_pct"] = abs(error)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, in_dark, in_ambient)
    figures["charge_error_pct"] = abs(worst[0])
    figures["charge_error_signed_pct"] = worst[0]
    figures["dark_charge_pc"] = worst[1] / PICO
    figures["ambient_charge_pc"] = worst[2] / PICO
    return figures


# ----------------------------------------------------------------------------
# Track settling and overshoot
# ----------------------------------------------------------------------------
def track_window(path, vdd):
    record = read_record(path, ["track", "read", "iout", "g"])
    time = record["time"]

    track = high_windows(*edges(time, record["track"], logic_level(record["track"], vdd)))
    if not track:
        raise MeasureError("no complete track window")
    start, stop = track[-1]
    return record, start, stop


def track_run(path, level, vdd):
    record, start, stop = track_window(path, vdd)
    time = record["time"]

    read_rises, read_falls = edges(time, record["read"], logic_level(record["read"], vdd))
    if not read_falls or read_falls[-1] <= stop:
        raise MeasureError("read does not fall after the last track window")
    read_fall = read_falls[-1]
    read_rise = max((t for t in read_rises if t < read_fall), default=None)
    if read_rise is None or read_rise < stop:
        raise MeasureError("read does not rise after the last track window")
    if read_fall - read_rise < HELD_SPAN:
        raise MeasureError("read is high for less than 2 us")

    held = level - mean(time, record["iout"], read_fall - HELD_SPAN, read_fall)
    return {"window": (stop - start) / MICRO, "held": held,
            "time": time, "g": record["g"], "start": start, "stop": stop}


def settling_time(runs, tolerance):
    reference = max(runs, key=lambda run: run["window"])
    limit = tolerance * abs(reference["held"])

    # Take the shortest window from which every longer window is settled too.
    # A ringing loop can pass one short window by chance, and this rule does
    # not credit it.
    failing = max((run["window"] for run in runs
                   if abs(run["held"] - reference["held"]) > limit), default=-math.inf)
    passing = [run["window"] for run in runs if run["window"] > failing]
    if not passing:
        raise MeasureError("a window as long as the reference is not settled")
    return min(passing), reference


def overshoot(run):
    # The settled value is taken before the sampling edge, because the
    # switch is already off when its drive crosses VDD/2, and the charge
    # that it injects would otherwise count as overshoot.
    time, g = run["time"], run["g"]
    settled = run["stop"] - EDGE_GUARD
    if settled <= run["start"]:
        raise MeasureError("the last track window is shorter than the edge guard")
    first, final = np.interp([run["start"], settled], time, g)
    move = final - first
    if move == 0:
        raise MeasureError("g does not move over the last track window")
    inside = (time >= run["start"]) & (time <= settled)
    beyond = (g[inside] - final) * np.sign(move)
    return max(0.0, float(beyond.max(initial=0.0))) / abs(move) * 100


def track_groups(paths, read):
    groups = {}
    for path in paths:
        match = TRACK_FILE.fullmatch(Path(path).name)
        if not match:
            raise MeasureError(f"{path}: name is not track_<group>_<anything>.dat")
        try:
            run = read(path)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        groups.setdefault(match.group(1), []).append(run)
    return groups


def settling_figures(paths, tolerance, level, vdd):
    groups = track_groups(paths, lambda path: track_run(path, level, vdd))

    settling, overshoots = {}, {}
    for group, runs in sorted(groups.items()):
        if len(runs) < 2:
            raise MeasureError(f"group {group} has only one track file")
        try:
            settling[group], reference = settling_time(runs, tolerance)
            overshoots[group] = overshoot(reference)
        except MeasureError as error:
            raise MeasureError(f"group {group}: {error}") from None

    figures = {f"settling_{group}_us": value for group, value in settling.items()}
    figures["settling_us"] = max(settling.values())
    figures.update({f"overshoot_{group}_pct": value for group, value in overshoots.items()})
    figures["overshoot_pct"] = max(overshoots.values())
    return figures


def overshoot_figures(paths, vdd):
    # A step group needs no settling search, only its longest track window.
    def read(path):
        record, start, stop = track_window(path, vdd)
        return {"window": stop - start, "time": record["time"], "g": record["g"],
                "start": start, "stop": stop}

    figures = {}
    for group, runs in sorted(track_groups(paths, read).items()):
        try:
            figures[f"overshoot_{group}_pct"] = overshoot(max(runs, key=lambda run: run["window"]))
        except MeasureError as error:
            raise MeasureError(f"group {group}: {error}") from None
    return figures


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------
def return_ratio(voltage_path, current_path):
    # Tian's method from the two injections of one probe. The voltage run
    # gives Tv = -v(return)/v(forward). The current run injects 1 A into
    # the return side, and the probe carries i_f into the forward side, so
    # Ti = -(i_f - 1)/i_f. T = (Tv Ti - 1)/(Tv + Ti + 2).
    voltage = read_record(voltage_path, ["return_re", "return_im", "forward_re", "forward_im"],
                          scale="frequency")
    current = read_record(current_path, ["probe_re", "probe_im"], scale="frequency")
    frequency = voltage["frequency"]
    if len(frequency) != len(current["frequency"]) or \
            not np.allclose(frequency, current["frequency"], rtol=1e-9):
        raise MeasureError("the two injections are not on one frequency grid")

    returned = voltage["return_re"] + 1j * voltage["return_im"]
    forward = voltage["forward_re"] + 1j * voltage["forward_im"]
    probe = current["probe_re"] + 1j * current["probe_im"]
    if np.any(forward == 0) or np.any(probe == 0):
        raise MeasureError("a zero forward voltage or probe current")
    voltage_ratio = -returned / forward
    current_ratio = -(probe - 1) / probe
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero")
    return frequency, (voltage_ratio * current_ratio - 1) / denominator


def loop_figures(voltage_path, current_path):
    frequency, ratio = return_ratio(voltage_path, current_path)
    if not frequency[0] > 0:
        raise MeasureError("frequencies must be positive")
    gain_db = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))

    # Negative feedback has a positive return ratio at low frequency.
    if not -90 < phase[0] < 90:
        raise MeasureError(f"the return ratio starts at {phase[0]:.1f} degrees, "
                           "which is not negative feedback")
    if not gain_db[0] > 0:
        raise MeasureError(f"the loop gain starts at {gain_db[0]:.2f} dB, below unity")

    # Every crossing of unity gain, in log frequency, worst margin taken
    margins, crossovers = [], []
    for index in np.nonzero(np.diff(np.sign(gain_db)) != 0)[0]:
        low, high = gain_db[index], gain_db[index + 1]
        share = low / (low - high)
        log_frequency = np.log10(frequency[index]) + share * np.log10(
            frequency[index + 1] / frequency[index])
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
        crossovers.append(10 ** log_frequency)
    if not margins:
        raise MeasureError(f"the loop gain does not fall to unity by {frequency[-1]:g} Hz")
    worst = int(np.argmin(margins))
    return {"phase_margin_deg": margins[worst], "crossover_khz": crossovers[worst] / 1e3,
            "low_frequency_gain_db": gain_db[0], "unity_crossings": len(margins)}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def pick(text):
    match = PICK.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PULSE")
    return match.group(1), int(match.group(2))


def window_list(text):
    if not WINDOWS.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of windows such as 1,2,3")
    return [int(number) for number in text.split(",")]


def led_parser(commands, name, help):
    # A command on the LED windows of one record
    parser = commands.add_parser(name, help=help)
    parser.add_argument("--vdd", type=finite, required=True)
    parser.add_argument("--pulses", type=int, required=True)
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)

    pulse = led_parser(commands, "pulse", "LED pulse error and ambient residue")
    pulse.add_argument("--pulse-amps", type=finite, default=1e-6)
    pulse.add_argument("--pick", type=pick, action="append", default=[],
                       help="print NAME_error_na, the error of pulse PULSE")
    pulse.add_argument("--current", default="iout", help="column of the output current")
    pulse.add_argument("file")

    pair = led_parser(commands, "pair", "pulse errors of both outputs of the pair")
    pair.add_argument("--pulse-amps", type=finite, nargs=2, required=True, metavar=("A", "B"))
    pair.add_argument("file")

    led_parser(commands, "offset", "window mean of OUT_A - OUT_B").add_argument("file")

    flicker = led_parser(commands, "flicker", "change of OUT_A - OUT_B under flicker")
    flicker.add_argument("--steady", type=window_list, required=True, metavar="PULSE,...",
                         help="the LED windows without flicker")
    flicker.add_argument("--flicker", type=window_list, required=True, metavar="PULSE,...",
                         help="the LED windows under flicker, in the order of --steady")
    flicker.add_argument("--least-move", type=finite, required=True,
                         help="least move of the ambient in each window under flicker, in A")
    flicker.add_argument("file")

    led_parser(commands, "crosstalk", "change of OUT_B between the last two LED windows"
               ).add_argument("file")

    charge = commands.add_parser("charge", help="pulse charge in darkness against an ambient")
    charge.add_argument("--vdd", type=finite, required=True)
    charge.add_argument("--windows", type=int, required=True)
    charge.add_argument("--dark", type=window_list, required=True, metavar="BLANK,PULSE,...",
                        help="the blank window in darkness, then its pulse windows")
    charge.add_argument("--ambient", type=window_list, required=True, metavar="BLANK,PULSE,...",
                        help="the blank window at the reference ambient, then its pulse windows")
    charge.add_argument("file")

    settling = commands.add_parser("settling", help="track settling time and overshoot")
    settling.add_argument("--tolerance", type=finite, required=True)
    settling.add_argument("--level", type=finite, required=True)
    settling.add_argument("--vdd", type=finite)
    settling.add_argument("files", nargs="+")

    step = commands.add_parser("overshoot", help="loop overshoot of the longest track window")
    step.add_argument("--vdd", type=finite)
    step.add_argument("files", nargs="+")

    loop = commands.add_parser("loop", help="loop gain and phase margin by Tian's method")
    loop.add_argument("voltage", help="wrdata of the voltage injection")
    loop.add_argument("current", help="wrdata of the current injection")

    args = parser.parse_args(argv)
    if getattr(args, "vdd", None) is not None and not args.vdd > 0:
        parser.error("--vdd must be positive")
    if args.command in ("pulse", "pair", "offset", "flicker") and args.pulses < 1:
        parser.error("--pulses must be at least 1")
    if args.command == "crosstalk" and args.pulses < 2:
        parser.error("--pulses must be at least 2")
    if args.command == "charge":
        chosen = args.dark + args.ambient
        if len(args.dark) < 2 or len(args.dark) != len(args.ambient):
            parser.error("--dark and --ambient take a blank window and as many pulse windows")
        if len(set(chosen)) != len(chosen):
            parser.error("--dark and --ambient name each window once")
        if any(not 1 <= number <= args.windows for number in chosen):
            parser.error(f"--dark and --ambient take windows from 1 to {args.windows}")
    if args.command == "pulse":
        names = [name for name, _ in args.pick]
        if len(set(names)) != len(names) or "pulse" in names:
            parser.error("--pick names must differ from each other and from pulse")
        if any(not 1 <= number <= args.pulses for _, number in args.pick):
            parser.error(f"--pick takes a pulse from 1 to {args.pulses}")
    if args.command == "flicker":
        chosen = args.steady + args.flicker
        if len(args.steady) != len(args.flicker):
            parser.error("--steady and --flicker take as many windows each")
        if len(set(chosen)) != len(chosen):
            parser.error("--steady and --flicker name each window once")
        if any(not 1 <= number <= args.pulses for number in chosen):
            parser.error(f"--steady and --flicker take windows from 1 to {args.pulses}")
        if not args.least_move > 0:
            parser.error("--least-move must be positive")
    if args.command == "settling" and not args.tolerance > 0:
        parser.error("--tolerance must be positive")

    try:
        if args.command == "pulse":
            figures = pulse_figures(args.file, args.vdd, args.pulses, args.pulse_amps,
                                    args.pick, args.current)
        elif args.command == "pair":
            figures = pair_figures(args.file, args.vdd, args.pulses, args.pulse_amps)
        elif args.command == "offset":
            figures = offset_figures(args.file, args.vdd, args.pulses)
        elif args.command == "flicker":
            figures = flicker_figures(args.file, args.vdd, args.pulses, args.steady,
                                      args.flicker, args.least_move)
        elif args.command == "crosstalk":
            figures = crosstalk_figures(args.file, args.vdd, args.pulses)
        elif args.command == "charge":
            figures = charge_figures(args.file, args.vdd, args.windows, args.dark, args.ambient)
        elif args.command == "settling":
            figures = settling_figures(args.files, args.tolerance, args.level, args.vdd)
        elif args.command == "loop":
            figures = loop_figures(args.voltage, args.current)
        else:
            figures = overshoot_figures(args.files, args.vdd)
    except MeasureError as error:
        where = f"{args.file}: " if hasattr(args, "file") else ""
        print(f"measure.py {args.command}: {where}{error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
