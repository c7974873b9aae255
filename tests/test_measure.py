# ============================================================================
# test_measure.py  Known answers and failures of scripts/measure.py
# ============================================================================
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT    = Path(__file__).resolve().parents[1]
US      = 1e-6
NS      = 1e-9
UA      = 1e-6
NA      = 1e-9


# ----------------------------------------------------------------------------
# Synthetic wrdata records
# ----------------------------------------------------------------------------
def write_wrdata(path, columns):
    # Header and number layout of ngspice-45 wrdata under wr_singlescale and
    # wr_vecnames, which measure.py must read as the benches write it.
    with open(path, "w") as handle:
        handle.write("".join(f" {name:<15}" for name in columns) + "\n")
        for row in zip(*columns.values()):
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")
    return path


def uneven_grid(end, corners, largest, seed=1):
    steps = np.random.default_rng(seed).uniform(largest / 10, largest, int(2 * end / largest) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps), corners, [end]))
    return np.unique(times[(times >= 0) & (times <= end)])


def logic(times, highs, vdd, edge=10 * NS):
    points = []
    for rise, fall in highs:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    x, y = zip(*sorted(points))
    return np.interp(times, x, y)


def corners_of(*point_lists):
    return [t for points in point_lists for t, _ in points]


# ----------------------------------------------------------------------------
# Channel pulse records
# ----------------------------------------------------------------------------
PERIOD = 40 * US
WIDTH  = 20 * US


def pulse_shape(halves, residues=None):
    residues = residues or [0.0] * len(halves)
    leds, reads, current = [], [], [(0.0, 0.0)]
    for k, ((first, second), residue) in enumerate(zip(halves, residues)):
        start = 5 * US + k * PERIOD
        stop = start + WIDTH
        leds.append((start, stop))
        reads.append((start - 1 * US, stop + 2 * US))
        current += [(start - 1 * US, 0.0), (start - 1 * US + 10 * NS, residue),
                    (start, residue), (start + 0.5 * US, first),
                    (start + WIDTH / 2 - 10 * NS, first), (start + WIDTH / 2, second),
                    (stop, second), (stop + 1 * US, residue + 300 * NA),
                    (stop + 1.5 * US, residue), (stop + 2 * US, residue),
                    (stop + 2 * US + 10 * NS, 0.0)]

    # Windows cut by the record ends
    end = 5 * US + len(halves) * PERIOD
    leds = [(-1 * US, 1 * US), *leds, (end - 1 * US, end + 1 * US)]
    return leds, reads, current, end


def write_pulses(path, leds, reads, end, vdd, currents):
    edges = [t for window in leds + reads for t in window]
    edges += [t + d for t in edges for d in (-5 * NS, 5 * NS)]
    times = uneven_grid(end, corners_of(*currents.values()) + edges, 200 * NS)
    columns = {"time": times, "led_on": logic(times, leds, vdd), "read": logic(times, reads, vdd)}
    for name, points in currents.items():
        x, y = zip(*points)
        columns[name] = np.interp(times, x, y)
    return write_wrdata(path, columns)


def pulse_file(path, halves, residues=None, vdd=1.8):
    leds, reads, current, end = pulse_shape(halves, residues)
    return write_pulses(path, leds, reads, end, vdd, {"iout": current})


def run(capsys, *argv):
    code = measure.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, err


def pulse(capsys, path, pulses, *extra):
    return run(capsys, "pulse", "--vdd", 1.8, "--pulses", pulses, *extra, path)


@pytest.mark.parametrize("amps, error_na", [
    (1.000 * UA, 0.0),
    (1.050 * UA, 50.0),
    (-1.000 * UA, 2000.0),
    (2.000 * UA, 1000.0),
])
def test_pulse_known_answers(tmp_path, capsys, amps, error_na):
    code, figures, _ = pulse(capsys, pulse_file(tmp_path / "pulse.dat", [(amps, amps)]), 1)
    assert code == 0
    assert figures["pulse1_na"] == pytest.approx(amps / NA, abs=1e-3)
    assert figures["pulse_error_na"] == pytest.approx(error_na, abs=1e-3)
    assert figures["pulse_error_signed_na"] == pytest.approx(amps / NA - 1000.0, abs=1e-3)


@pytest.mark.parametrize("order", [(0.960, 1.050), (1.050, 0.960), (0.940, 1.050),
                                   (1.050, 0.940)])
def test_pulse_signed_worst_of_two(tmp_path, capsys, order):
    halves = [(amps * UA, amps * UA) for amps in order]
    code, figures, _ = pulse(capsys, pulse_file(tmp_path / "pulse.dat", halves), 2)
    worst = max((amps - 1.0) * 1000 for amps in order), min((amps - 1.0) * 1000 for amps in order)
    expected = worst[0] if abs(worst[0]) > abs(worst[1]) else worst[1]
    assert code == 0
    assert figures["pulse_error_signed_na"] == pytest.approx(expected, abs=1e-3)
    assert figures["pulse_error_na"] == pytest.approx(abs(expected), abs=1e-3)


@pytest.mark.parametrize("order", [(1.000, 1.050), (1.050, 1.000)])
def test_pulse_worst_of_two(tmp_path, capsys, order):
    halves = [(amps * UA, amps * UA) for amps in order]
    code, figures, _ = pulse(capsys, pulse_file(tmp_path / "pulse.dat", halves), 2)
    assert code == 0
    assert figures["pulse1_na"] == pytest.approx(order[0] * 1000, abs=1e-3)
    assert figures["pulse2_na"] == pytest.approx(order[1] * 1000, abs=1e-3)
    assert figures["pulse_error_na"] == pytest.approx(50.0, abs=1e-3)


def test_pulse_uses_second_half(tmp_path, capsys):
    path = pulse_file(tmp_path / "pulse.dat", [(1.3 * UA, 1.0 * UA)])
    code, figures, _ = pulse(capsys, path, 1)
    assert code == 0
    assert figures["pulse1_na"] == pytest.approx(1000.0, abs=1e-3)
    assert figures["pulse_error_na"] == pytest.approx(0.0, abs=1e-3)


def test_pulse_amps_option(tmp_path, capsys):
    path = pulse_file(tmp_path / "pulse.dat", [(2 * UA, 2 * UA)])
    code, figures, _ = pulse(capsys, path, 1, "--pulse-amps", 2e-6)
    assert code == 0
    assert figures["pulse_error_na"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("residues", [(12 * NA, -30 * NA), (-30 * NA, 12 * NA)])
def test_residue_worst_of_two(tmp_path, capsys, residues):
    path = pulse_file(tmp_path / "pulse.dat", [(1 * UA, 1 * UA)] * 2, residues)
    code, figures, _ = pulse(capsys, path, 2)
    assert code == 0
    assert figures["residue1_na"] == pytest.approx(residues[0] / NA, abs=1e-3)
    assert figures["residue2_na"] == pytest.approx(residues[1] / NA, abs=1e-3)
    assert figures["residue_na"] == pytest.approx(30.0, abs=1e-3)
    assert figures["pulse_error_na"] == pytest.approx(0.0, abs=1e-3)


def test_mean_interpolates_window_ends():
    time = np.array([0.0, 1.0, 1.5, 4.0, 7.0]) * US
    ramp = time / US
    assert measure.mean(time, ramp, 0.4 * US, 5.2 * US) == pytest.approx(2.8, rel=1e-12)


@pytest.mark.parametrize("amps", [(1.040, 1.910, 0.997), (0.997, 1.910, 1.040),
                                  (0.960, 0.090, 1.003)])
def test_pulse_picks(tmp_path, capsys, amps):
    path = pulse_file(tmp_path / "pulse.dat", [(value * UA, value * UA) for value in amps])
    code, figures, _ = pulse(capsys, path, 3, "--pick", "recovery=3", "--pick", "reference=1",
                             "--pick", "overload=2")
    assert code == 0
    errors = [abs(value - 1) * 1000 for value in amps]
    assert figures["reference_error_na"] == pytest.approx(errors[0], abs=1e-3)
    assert figures["overload_error_na"] == pytest.approx(errors[1], abs=1e-3)
    assert figures["recovery_error_na"] == pytest.approx(errors[2], abs=1e-3)
    assert figures["pulse_error_na"] == pytest.approx(910.0, abs=1e-3)


def test_pulse_command_line(tmp_path):
    path = pulse_file(tmp_path / "pulse.dat", [(1 * UA, 1 * UA), (1.05 * UA, 1.05 * UA)])
    result = subprocess.run([sys.executable, "scripts/measure.py", "pulse", "--vdd", "1.8",
                             "--pulses", "2", str(path)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    assert "pulse_error_na = 50\n" in result.stdout


# ----------------------------------------------------------------------------
# Pulse charge records
# ----------------------------------------------------------------------------
CYCLE    = 60 * US
LED_SPAN = 16 * US
PC       = 1e-12


def charge_file(path, cycles, vdd=1.8):
    """cycles holds (held error, pulse current) of each LED cycle."""
    leds, reads, current = [], [], [(0.0, 0.0)]
    for k, (held, amps) in enumerate(cycles):
        start = 10 * US + k * CYCLE
        stop = start + LED_SPAN
        leds.append((start, stop))
        reads.append((start - 1 * US, stop + 2 * US))

        # The pulse has 1 us edges and a tail that read still catches
        current += [(start - 1 * US, 0.0), (start - 1 * US + 10 * NS, held),
                    (start, held), (start + 1 * US, held + amps),
                    (stop - 1 * US, held + amps), (stop, held + 0.1 * amps),
                    (stop + 1 * US, held), (stop + 2 * US, held),
                    (stop + 2 * US + 10 * NS, 0.0)]

    # A read window without an LED window, which must not count
    end = 10 * US + len(cycles) * CYCLE
    reads.append((end - 20 * US, end - 15 * US))

    edges = [t for window in leds + reads for t in window]
    edges += [t + d for t in edges for d in (-5 * NS, 5 * NS)]
    times = uneven_grid(end, corners_of(current) + edges, 200 * NS)
    x, y = zip(*current)
    return write_wrdata(path, {"time": times, "led_on": logic(times, leds, vdd),
                               "read": logic(times, reads, vdd),
                               "iout": np.interp(times, x, y)})


def pulse_charge(amps):
    # 14 us at full current, two 1 us edges and a 1 us tail from 0.1
    return amps * (14 * US + 0.5 * US + 0.55 * US + 0.05 * US)


def charge(capsys, path, *extra, dark=(1, 2, 3), ambient=(4, 5, 6), windows=6):
    return run(capsys, "charge", "--vdd", 1.8, "--windows", windows,
               "--dark", ",".join(map(str, dark)), "--ambient", ",".join(map(str, ambient)),
               *extra, path)


def test_charge_known_answer(tmp_path, capsys):
    cycles = [(20 * NA, 0.0), (20 * NA, 0.99 * UA), (20 * NA, 1.0 * UA),
              (-10 * NA, 0.0), (-10 * NA, 1.0 * UA), (-10 * NA, 1.0 * UA)]
    code, figures, _ = charge(capsys, charge_file(tmp_path / "pulse.dat", cycles))
    assert code == 0
    assert figures["dark_charge1_pc"] == pytest.approx(pulse_charge(0.99 * UA) / PC, rel=1e-6)
    assert figures["dark_charge2_pc"] == pytest.approx(pulse_charge(1.0 * UA) / PC, rel=1e-6)
    assert figures["ambient_charge1_pc"] == pytest.approx(pulse_charge(1.0 * UA) / PC, rel=1e-6)
    assert figures["charge_error1_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["charge_error2_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["charge_error_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["charge_error_signed_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["dark_charge_pc"] == pytest.approx(figures["dark_charge1_pc"], rel=1e-9)


@pytest.mark.parametrize("order", [(0.98, 1.03), (1.03, 0.98)])
def test_charge_signed_worst_of_two(tmp_path, capsys, order):
    cycles = [(5 * NA, 0.0), *[(5 * NA, amps * UA) for amps in order],
              (0.0, 0.0), (0.0, 1.0 * UA), (0.0, 1.0 * UA)]
    code, figures, _ = charge(capsys, charge_file(tmp_path / "pulse.dat", cycles))
    assert code == 0
    assert figures["charge_error_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["charge_error_signed_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["dark_charge_pc"] == pytest.approx(pulse_charge(1.03 * UA) / PC, rel=1e-6)


def test_charge_groups_in_order(tmp_path, capsys):
    # Windows named out of order and the groups swapped give the inverse ratio
    cycles = [(0.0, 1.0 * UA), (0.0, 0.0), (30 * NA, 1.02 * UA), (30 * NA, 0.0)]
    path = charge_file(tmp_path / "pulse.dat", cycles)
    code, figures, _ = charge(capsys, path, dark=(4, 3), ambient=(2, 1), windows=4)
    assert code == 0
    assert figures["charge_error_signed_pct"] == pytest.approx(2.0, abs=1e-6)
    code, figures, _ = charge(capsys, path, dark=(2, 1), ambient=(4, 3), windows=4)
    assert code == 0
    assert figures["charge_error_signed_pct"] == pytest.approx(100 / 1.02 - 100, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing file", "garbled line", "missing column",
                                    "wrong count", "no ambient charge"])
def test_charge_failures(tmp_path, capsys, damage):
    cycles = [(0.0, 0.0), (0.0, 1.0 * UA), (0.0, 0.0), (0.0, 1.0 * UA)]
    path = charge_file(tmp_path / "pulse.dat", cycles)
    windows = 4
    if damage == "missing file":
        path = tmp_path / "absent.dat"
    elif damage == "garbled line":
        edit_line(path, 40, replace_field(3, "1.0e-06e"))
    elif damage == "missing column":
        edit_line(path, 0, replace_field(1, "led"))
    elif damage == "wrong count":
        windows = 5
    elif damage == "no ambient charge":
        path = charge_file(tmp_path / "pulse.dat", cycles[:3] + [(0.0, 0.0)])
    assert_fails(*charge(capsys, path, dark=(1, 2), ambient=(3, 4), windows=windows))


@pytest.mark.parametrize("groups", [((1,), (3,)), ((1, 2), (3,)), ((1, 2), (2, 3)),
                                    ((1, 2), (3, 5)), ((0, 2), (3, 4)), (("1 2",), (3, 4)),
                                    (("1,",), (3, 4)), (("x",), (3, 4))])
def test_charge_groups_refused(tmp_path, capsys, groups):
    path = charge_file(tmp_path / "pulse.dat", [(0.0, 0.0), (0.0, 1.0 * UA)] * 2)
    with pytest.raises(SystemExit) as refusal:
        charge(capsys, path, dark=groups[0], ambient=groups[1], windows=4)
    out, err = capsys.readouterr()
    assert refusal.value.code != 0
    assert out == ""
    assert "--dark" in err


# ----------------------------------------------------------------------------
# Track settling records
# ----------------------------------------------------------------------------
LEVEL  = 1 * UA
HELD   = 0.98 * UA
WINDOW = 40


def settle_from_zero(window):
    return HELD * (1 + 0.2 * math.exp(-window / 2))


def settle_from_ten(window):
    return HELD * (1 - 0.3 * math.exp(-window / 1))


def no_overshoot(t):
    return 0.8 + 0.2 * math.exp(-t / (1 * US))


def damped(start, final, tau, period):
    return lambda t: final + (start - final) * math.exp(-t / tau) * math.cos(2 * math.pi * t / period)


def damped_peak_pct(tau, period):
    wt = 2 * math.pi / period * tau
    peak = (math.pi - math.atan(1 / wt)) / (2 * math.pi / period)
    return 100 * math.exp(-peak / tau) * wt / math.sqrt(1 + wt ** 2)


def track_file(folder, group, window, held, g_curve=no_overshoot, vdd=1.62, level=LEVEL):
    start = 4 * US
    stop = start + window * US
    read_rise = stop + 1 * US
    read_fall = read_rise + 6 * US
    end = read_fall + 1 * US
    tracks = [(-1 * US, 0.3 * US), (0.5 * US, 0.8 * US), (start, stop)]
    reads = [(1 * US, 3 * US), (read_rise, read_fall)]

    # The early part of read holds another current, so a misplaced span shows
    current = [(0.0, 0.0), (1 * US, 0.0), (1 * US + 10 * NS, 0.5 * UA),
               (3 * US, 0.5 * UA), (3 * US + 10 * NS, 0.0),
               (read_rise, 0.0), (read_rise + 10 * NS, level - 0.5 * UA),
               (read_rise + 3 * US, level - 0.5 * UA), (read_rise + 3.5 * US, level - held),
               (read_fall, level - held), (read_fall + 10 * NS, 0.0)]

    edges = [t for pair in tracks + reads for t in pair]
    edges += [t + d for t in edges for d in (-5 * NS, 5 * NS)]
    times = uneven_grid(end, corners_of(current) + edges, 20 * NS)
    x, y = zip(*current)
    g = np.array([g_curve(min(max(t - start, 0.0), stop - start)) for t in times])
    path = folder / f"track_{group}_w{window:g}us.dat"
    return write_wrdata(path, {"time": times, "track": logic(times, tracks, vdd),
                               "read": logic(times, reads, vdd),
                               "iout": np.interp(times, x, y), "g": g})


def group_files(folder, group, curve, g_curve=no_overshoot, windows=(*range(1, 13), WINDOW),
                level=LEVEL):
    return [track_file(folder, group, window, curve(window),
                       g_curve if window == max(windows) else no_overshoot, level=level)
            for window in windows]


def settling(capsys, files, *extra):
    return run(capsys, "settling", "--tolerance", 0.005, "--level", LEVEL, *extra, *files)


@pytest.mark.parametrize("swap", [False, True])
def test_settling_worst_of_two_groups(tmp_path, capsys, swap):
    rising = damped(0.9, 1.0, 2 * US, 4 * US)
    falling = damped(1.0, 0.7, 1 * US, 3 * US)
    curves = [(settle_from_zero, rising), (settle_from_ten, falling)]
    if swap:
        curves.reverse()
    files = (group_files(tmp_path, "from0", *curves[0])
             + group_files(tmp_path, "from10u", *curves[1]))

    # 0.2 exp(-T/2) <= 0.005 from T = 7.4 us, 0.3 exp(-T) <= 0.005 from 4.1 us
    slow, fast = (8.0, 5.0) if not swap else (5.0, 8.0)
    peak_rising = damped_peak_pct(2 * US, 4 * US)
    peak_falling = damped_peak_pct(1 * US, 3 * US)
    if swap:
        peak_rising, peak_falling = peak_falling, peak_rising

    code, figures, _ = settling(capsys, files)
    assert code == 0
    assert figures["settling_from0_us"] == pytest.approx(slow, abs=1e-3)
    assert figures["settling_from10u_us"] == pytest.approx(fast, abs=1e-3)
    assert figures["settling_us"] == pytest.approx(8.0, abs=1e-3)
    assert figures["overshoot_from0_pct"] == pytest.approx(peak_rising, rel=2e-3)
    assert figures["overshoot_from10u_pct"] == pytest.approx(peak_falling, rel=2e-3)
    assert figures["overshoot_pct"] == pytest.approx(max(peak_rising, peak_falling), rel=2e-3)


def test_settling_ignores_a_lucky_short_window(tmp_path, capsys):
    errors = {2: 0.08, 3: -0.001, 4: -0.03, 5: 0.012, 6: -0.004, 7: 0.002,
              8: -0.001, 10: 0.0005, WINDOW: 0.0}
    files = [track_file(tmp_path, "ring", window, HELD * (1 + error))
             for window, error in errors.items()]
    code, figures, _ = settling(capsys, files)
    assert code == 0
    assert figures["settling_ring_us"] == pytest.approx(6.0, abs=1e-3)


def test_settling_one_group(tmp_path, capsys):
    files = group_files(tmp_path, "from0", lambda window: 10 * settle_from_zero(window),
                        windows=(4, 6, 8, 10, WINDOW), level=10 * LEVEL)
    code, figures, _ = run(capsys, "settling", "--tolerance", 0.005, "--level", 10 * LEVEL,
                           "--vdd", 1.62, *files)
    assert code == 0
    assert figures == pytest.approx({"settling_from0_us": 8.0, "settling_us": 8.0,
                                     "overshoot_from0_pct": 0.0, "overshoot_pct": 0.0},
                                    abs=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_overshoot_of_step_groups(tmp_path, capsys, swap):
    curves = [damped(0.9, 0.5, 2 * US, 4 * US), damped(0.9, 0.7, 1 * US, 3 * US)]
    if swap:
        curves.reverse()
    files = [track_file(tmp_path, "to11u", WINDOW, HELD, curves[0]),
             track_file(tmp_path, "to11u", 5, HELD, no_overshoot),
             track_file(tmp_path, "to5u", WINDOW, HELD, curves[1])]
    peaks = [damped_peak_pct(2 * US, 4 * US), damped_peak_pct(1 * US, 3 * US)]
    if swap:
        peaks.reverse()

    code, figures, _ = run(capsys, "overshoot", "--vdd", 1.62, *files)
    assert code == 0
    assert figures.keys() == {"overshoot_to11u_pct", "overshoot_to5u_pct"}
    assert figures["overshoot_to11u_pct"] == pytest.approx(peaks[0], rel=2e-3)
    assert figures["overshoot_to5u_pct"] == pytest.approx(peaks[1], rel=2e-3)


def test_overshoot_ignores_the_sampling_edge(tmp_path, capsys):
    # A kick in the last 0.2 us before the drive crosses VDD/2 is the
    # injection of the sampling edge, 20 % of the move, and must not count.
    ringing = damped(0.9, 0.5, 2 * US, 4 * US)
    kicked = lambda t: ringing(t) - (0.08 if t > (WINDOW - 0.2) * US else 0.0)
    path = track_file(tmp_path, "to11u", WINDOW, HELD, kicked)
    code, figures, _ = run(capsys, "overshoot", "--vdd", 1.62, path)
    assert code == 0
    assert figures["overshoot_to11u_pct"] == pytest.approx(damped_peak_pct(2 * US, 4 * US),
                                                           rel=2e-3)


# ----------------------------------------------------------------------------
# Pair records
# ----------------------------------------------------------------------------
def pair_file(path, levels_a, levels_b, vdd=1.8, ambient=None):
    # Each LED window's first half is 200 nA off its second, so a mean over
    # the wrong span shows. The ambient holds one level a window, 5 uA
    # unless given.
    leds, reads, current_a, end = pulse_shape([(level + 200 * NA, level) for level in levels_a])
    _, _, current_b, _ = pulse_shape([(level - 200 * NA, level) for level in levels_b])
    ambient = ambient or [5 * UA] * len(levels_a)
    light = [point for (start, stop), level in zip(leds[1:-1], ambient)
             for point in ((start - 2 * US, level), (stop + 3 * US, level))]
    return write_pulses(path, leds, reads, end, vdd,
                        {"iout_a": current_a, "iout_b": current_b, "ambient_a": light})


def pair(capsys, path, pulses, amps=(1e-6, 0.5e-6)):
    return run(capsys, "pair", "--vdd", 1.8, "--pulses", pulses, "--pulse-amps", *amps, path)


@pytest.mark.parametrize("swap", [False, True])
def test_pair_worse_output(tmp_path, capsys, swap):
    # A is 20 nA high and B 30 nA low, or A 30 nA low and B 20 nA high
    a, b = ([1.020 * UA] * 2, [0.470 * UA] * 2) if not swap else ([0.970 * UA] * 2,
                                                                   [0.520 * UA] * 2)
    code, figures, _ = pair(capsys, pair_file(tmp_path / "pulse.dat", a, b), 2)
    assert code == 0
    assert figures["a_pulse_error_na"] == pytest.approx(20.0 if not swap else 30.0, abs=1e-3)
    assert figures["b_pulse_error_na"] == pytest.approx(30.0 if not swap else 20.0, abs=1e-3)
    assert figures["b_pulse1_na"] == pytest.approx(b[0] / NA, abs=1e-3)
    assert figures["pulse_error_na"] == pytest.approx(30.0, abs=1e-3)
    assert figures["pulse_error_signed_na"] == pytest.approx(-30.0, abs=1e-3)


def test_pair_amps_in_order(tmp_path, capsys):
    path = pair_file(tmp_path / "pulse.dat", [1.0 * UA] * 2, [0.5 * UA] * 2)
    code, figures, _ = pair(capsys, path, 2)
    assert code == 0
    assert figures["pulse_error_na"] == pytest.approx(0.0, abs=1e-3)
    code, figures, _ = pair(capsys, path, 2, amps=(0.5e-6, 1e-6))
    assert code == 0
    assert figures["pulse_error_na"] == pytest.approx(500.0, abs=1e-3)


def test_pulse_current_column(tmp_path, capsys):
    path = pair_file(tmp_path / "pulse.dat", [1.0 * UA] * 2, [0.96 * UA] * 2)
    code, figures, _ = pulse(capsys, path, 2, "--current", "iout_b")
    assert code == 0
    assert figures["pulse_error_signed_na"] == pytest.approx(-40.0, abs=1e-3)


@pytest.mark.parametrize("levels, offset", [((1.030, 1.000), 30.0), ((1.000, 1.030), -30.0)])
def test_offset_known_answer(tmp_path, capsys, levels, offset):
    path = pair_file(tmp_path / "pulse.dat", [levels[0] * UA], [levels[1] * UA])
    code, figures, _ = run(capsys, "offset", "--vdd", 1.8, "--pulses", 1, path)
    assert code == 0
    assert figures["offset1_na"] == pytest.approx(offset, abs=1e-3)
    assert figures["offset_na"] == pytest.approx(offset, abs=1e-3)


def test_offset_mean_of_windows(tmp_path, capsys):
    path = pair_file(tmp_path / "pulse.dat", [1.030 * UA, 1.010 * UA], [1.0 * UA] * 2)
    code, figures, _ = run(capsys, "offset", "--vdd", 1.8, "--pulses", 2, path)
    assert code == 0
    assert figures["offset2_na"] == pytest.approx(10.0, abs=1e-3)
    assert figures["offset_na"] == pytest.approx(20.0, abs=1e-3)


FLICKERED = [5 * UA, 5 * UA, 5.15 * UA, 4.85 * UA]


def flicker(capsys, path, steady="1,2", moved="3,4", least=0.1e-6):
    return run(capsys, "flicker", "--vdd", 1.8, "--pulses", 4, "--steady", steady,
               "--flicker", moved, "--least-move", least, path)


@pytest.mark.parametrize("swap", [False, True])
def test_flicker_known_answer(tmp_path, capsys, swap):
    # Under flicker A moves by 90 and 92 nA, B by 85 and 94 nA, so the
    # residues are +5 and -2 nA, or -5 and +2 with the outputs swapped.
    a = [1.0 * UA, 1.0 * UA, 1.090 * UA, 1.092 * UA]
    b = [1.0 * UA, 1.0 * UA, 1.085 * UA, 1.094 * UA]
    if swap:
        a, b = b, a
    code, figures, _ = flicker(capsys, pair_file(tmp_path / "pulse.dat", a, b, ambient=FLICKERED))
    sign = -1 if swap else 1
    assert code == 0
    assert figures["residue1_na"] == pytest.approx(5.0 * sign, abs=1e-3)
    assert figures["residue2_na"] == pytest.approx(-2.0 * sign, abs=1e-3)
    assert figures["residue_na"] == pytest.approx(5.0, abs=1e-3)
    assert figures["residue_signed_na"] == pytest.approx(5.0 * sign, abs=1e-3)
    assert figures["a_drift_na"] == pytest.approx(94.0 if swap else 92.0, abs=1e-3)
    assert figures["b_drift_na"] == pytest.approx(92.0 if swap else 94.0, abs=1e-3)
    assert figures["ambient_move_ua"] == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("order", [(-6.0, 3.0), (3.0, -6.0)])
def test_flicker_signed_worst_of_two(tmp_path, capsys, order):
    a = [1.0 * UA, 1.0 * UA, 1.050 * UA, 1.050 * UA]
    b = [1.0 * UA, 1.0 * UA, *[(1.050 * UA - residue * NA) for residue in order]]
    code, figures, _ = flicker(capsys, pair_file(tmp_path / "pulse.dat", a, b, ambient=FLICKERED))
    assert code == 0
    assert figures["residue_signed_na"] == pytest.approx(-6.0, abs=1e-3)
    assert figures["residue_na"] == pytest.approx(6.0, abs=1e-3)


@pytest.mark.parametrize("steady, moved, residues", [("1,2", "3,4", (10.0, -10.0)),
                                                     ("2,1", "4,3", (-10.0, 10.0)),
                                                     ("3,4", "1,2", (-10.0, 10.0))])
def test_flicker_windows_in_order(tmp_path, capsys, steady, moved, residues):
    # Windows are paired in the order named, and naming the steady ones as
    # flickering turns the sign.
    a = [1.0 * UA, 1.010 * UA, 1.090 * UA, 1.080 * UA]
    b = [1.0 * UA, 1.000 * UA, 1.080 * UA, 1.080 * UA]
    path = pair_file(tmp_path / "pulse.dat", a, b, ambient=FLICKERED)
    code, figures, _ = flicker(capsys, path, steady=steady, moved=moved)
    assert code == 0
    assert figures["residue1_na"] == pytest.approx(residues[0], abs=1e-3)
    assert figures["residue2_na"] == pytest.approx(residues[1], abs=1e-3)


def test_flicker_absent_fails(tmp_path, capsys):
    # The outputs move, but the ambient of the fourth window stays within
    # 50 nA of its steady window's, so the flicker is not there.
    a = [1.0 * UA, 1.0 * UA, 1.030 * UA, 1.030 * UA]
    b = [1.0 * UA, 1.0 * UA, 1.015 * UA, 1.015 * UA]
    light = [5 * UA, 5 * UA, 5.15 * UA, 5.05 * UA]
    path = pair_file(tmp_path / "pulse.dat", a, b, ambient=light)
    assert_fails(*flicker(capsys, path))
    code, figures, _ = flicker(capsys, path, least=0.04e-6)
    assert code == 0
    assert figures["ambient_move_ua"] == pytest.approx(0.05, abs=1e-6)


def test_flicker_at_its_peak(tmp_path, capsys):
    # Sampled at the peak, the outputs barely drift and the residue is the
    # spread of the held copies, so the ambient alone shows the flicker.
    a = [1.0 * UA, 1.0 * UA, 1.002 * UA, 1.002 * UA]
    b = [1.0 * UA, 1.0 * UA, 0.975 * UA, 0.975 * UA]
    path = pair_file(tmp_path / "pulse.dat", a, b, ambient=[5 * UA, 5 * UA, 7 * UA, 7 * UA])
    code, figures, _ = flicker(capsys, path)
    assert code == 0
    assert figures["residue_signed_na"] == pytest.approx(27.0, abs=1e-3)
    assert figures["ambient_move_ua"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("levels, change", [((6.5, 8.0), 1.5), ((8.0, 6.5), -1.5)])
def test_crosstalk_known_answer(tmp_path, capsys, levels, change):
    # A's own pulse must not reach the figure
    path = pair_file(tmp_path / "pulse.dat", [0.0, 1.0 * UA], [level * NA for level in levels])
    code, figures, _ = run(capsys, "crosstalk", "--vdd", 1.8, "--pulses", 2, path)
    assert code == 0
    assert figures["b_window1_na"] == pytest.approx(levels[0], abs=1e-3)
    assert figures["crosstalk_signed_na"] == pytest.approx(change, abs=1e-3)
    assert figures["crosstalk_na"] == pytest.approx(abs(change), abs=1e-3)


def test_crosstalk_last_two_windows(tmp_path, capsys):
    # The settling windows ahead of the last two are printed but not judged
    levels = [20.0, 12.0, 10.5, 11.0]
    path = pair_file(tmp_path / "pulse.dat", [0.0, 0.0, 0.0, 1.0 * UA],
                     [level * NA for level in levels])
    code, figures, _ = run(capsys, "crosstalk", "--vdd", 1.8, "--pulses", 4, path)
    assert code == 0
    assert figures["b_window1_na"] == pytest.approx(20.0, abs=1e-3)
    assert figures["crosstalk_signed_na"] == pytest.approx(0.5, abs=1e-3)
    assert figures["crosstalk_na"] == pytest.approx(0.5, abs=1e-3)


def test_crosstalk_needs_two_windows(tmp_path, capsys):
    path = pair_file(tmp_path / "pulse.dat", [1.0 * UA], [1.0 * UA])
    with pytest.raises(SystemExit) as refusal:
        run(capsys, "crosstalk", "--vdd", 1.8, "--pulses", 1, path)
    assert refusal.value.code != 0


@pytest.mark.parametrize("command", ["pair", "offset", "flicker", "crosstalk"])
@pytest.mark.parametrize("damage", ["missing file", "missing column", "garbled line",
                                    "wrong count"])
def test_pair_failures(tmp_path, capsys, command, damage):
    windows = 4
    path = pair_file(tmp_path / "pulse.dat", [1.1 * UA] * windows, [1.0 * UA] * windows)
    if damage == "missing file":
        path = tmp_path / "absent.dat"
    elif damage == "missing column":
        edit_line(path, 0, replace_field(4, "iout"))
    elif damage == "garbled line":
        edit_line(path, 40, replace_field(3, "1.0e-06e"))
    elif damage == "wrong count":
        path = pair_file(tmp_path / "pulse.dat", [1.1 * UA] * 3, [1.0 * UA] * 3)
    if command == "pair":
        result = pair(capsys, path, 4)
    elif command == "offset":
        result = run(capsys, "offset", "--vdd", 1.8, "--pulses", 4, path)
    elif command == "flicker":
        result = flicker(capsys, path, least=1e-12)
    else:
        result = run(capsys, "crosstalk", "--vdd", 1.8, "--pulses", 4, path)
    assert_fails(*result)


@pytest.mark.parametrize("steady, moved, least", [("1,2", "3", 0.1e-6), ("1,2", "2,3", 0.1e-6),
                                                  ("1,2", "3,5", 0.1e-6), ("0,2", "3,4", 0.1e-6),
                                                  ("1,2", "3,4", 0), ("1 2", "3,4", 0.1e-6)])
def test_flicker_refused(tmp_path, capsys, steady, moved, least):
    path = pair_file(tmp_path / "pulse.dat", [1.1 * UA] * 4, [1.0 * UA] * 4)
    with pytest.raises(SystemExit) as refusal:
        flicker(capsys, path, steady=steady, moved=moved, least=least)
    out, err = capsys.readouterr()
    assert refusal.value.code != 0
    assert out == ""
    assert "--" in err


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def assert_fails(code, figures, err):
    assert code != 0
    assert figures == {}
    assert err.strip()


def edit_line(path, number, edit):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[number].split()
    lines[number] = " ".join(edit(fields)) + "\n"
    path.write_text("".join(lines))
    return path


def replace_field(index, text):
    return lambda fields: fields[:index] + [text] + fields[index + 1:]


@pytest.mark.parametrize("damage", ["missing file", "missing column", "garbled line",
                                    "nan", "short line", "empty", "header only",
                                    "wrong count", "no read fall"])
def test_pulse_failures(tmp_path, capsys, damage):
    path = pulse_file(tmp_path / "pulse.dat", [(1 * UA, 1 * UA)] * 2)
    pulses = 2
    if damage == "missing file":
        path = tmp_path / "absent.dat"
    elif damage == "missing column":
        edit_line(path, 0, replace_field(2, "rd"))
    elif damage == "garbled line":
        edit_line(path, 40, replace_field(2, "0.0.0"))
    elif damage == "nan":
        edit_line(path, 40, replace_field(3, "nan"))
    elif damage == "short line":
        edit_line(path, 40, lambda fields: fields[:3])
    elif damage == "empty":
        path.write_text("")
    elif damage == "header only":
        path.write_text(path.read_text().splitlines(keepends=True)[0])
    elif damage == "wrong count":
        pulses = 3
    elif damage == "no read fall":
        lines = path.read_text().splitlines(keepends=True)
        cut = next(i for i, line in enumerate(lines[1:], 1) if float(line.split()[0]) > 66 * US)
        path.write_text("".join(lines[:cut]))
    assert_fails(*pulse(capsys, path, pulses))


@pytest.mark.parametrize("damage", ["missing file", "garbled line", "wrong count"])
def test_pulse_pick_failures(tmp_path, capsys, damage):
    path = pulse_file(tmp_path / "pulse.dat", [(1 * UA, 1 * UA)] * 3)
    pulses = 3
    if damage == "missing file":
        path = tmp_path / "absent.dat"
    elif damage == "garbled line":
        edit_line(path, 40, replace_field(3, "1.0e-06e"))
    elif damage == "wrong count":
        pulses = 2
    picks = ["--pick", "reference=1", "--pick", "overload=2"]
    assert_fails(*pulse(capsys, path, pulses, *picks))


@pytest.mark.parametrize("picks", [["recovery"], ["recovery="], ["=3"], ["recovery=x"],
                                   ["recovery=2.0"], ["Recovery=3"], ["recovery=4"],
                                   ["recovery=0"], ["recovery=3", "recovery=2"], ["pulse=1"]])
def test_pulse_pick_refused(tmp_path, capsys, picks):
    path = pulse_file(tmp_path / "pulse.dat", [(1 * UA, 1 * UA)] * 3)
    options = [text for value in picks for text in ("--pick", value)]
    with pytest.raises(SystemExit) as refusal:
        pulse(capsys, path, 3, *options)
    out, err = capsys.readouterr()
    assert refusal.value.code != 0
    assert out == ""
    assert "--pick" in err


@pytest.mark.parametrize("damage", ["missing file", "missing column", "garbled line",
                                    "bad name", "single file"])
def test_settling_failures(tmp_path, capsys, damage):
    files = group_files(tmp_path, "from0", settle_from_zero, windows=(4, 8, WINDOW))
    if damage == "missing file":
        files[1] = tmp_path / "track_from0_w9us.dat"
    elif damage == "missing column":
        edit_line(files[0], 0, replace_field(4, "v"))
    elif damage == "garbled line":
        edit_line(files[2], 100, replace_field(4, "8.0e-01x"))
    elif damage == "bad name":
        files[0] = files[0].rename(tmp_path / "hold_from0.dat")
    elif damage == "single file":
        files = files[-1:]
    assert_fails(*settling(capsys, files))


@pytest.mark.parametrize("damage", ["missing file", "missing column", "bad name", "flat g"])
def test_overshoot_failures(tmp_path, capsys, damage):
    path = track_file(tmp_path, "to11u", WINDOW, HELD, damped(0.9, 0.5, 2 * US, 4 * US))
    if damage == "missing file":
        path = tmp_path / "track_to11u_w9us.dat"
    elif damage == "missing column":
        edit_line(path, 0, replace_field(4, "v"))
    elif damage == "bad name":
        path = path.rename(tmp_path / "step_to11u.dat")
    elif damage == "flat g":
        path = track_file(tmp_path, "to11u", WINDOW, HELD, lambda t: 0.5)
    assert_fails(*run(capsys, "overshoot", "--vdd", 1.62, path))
