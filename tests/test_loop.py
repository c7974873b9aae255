# ============================================================================
# test_loop.py  Known answers and failures of the loop measurement
# ============================================================================
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "loop" / "two_pole.sp"


# ----------------------------------------------------------------------------
# Probe records of a Thevenin return side into a forward load
# ----------------------------------------------------------------------------
# The return side is an open-circuit voltage -A v(forward) behind Zo, the
# forward side a load Zi, so the return ratio is A Zi / (Zi + Zo).
def probe_files(folder, frequency, gain, zo, zi):
    forward = -1 / (1 + gain + zo / zi)
    returned = forward + 1
    probe = 1 / (1 + (1 + gain) * zi / zo)
    write(folder / "loop_voltage.dat", ["frequency", "return_re", "return_im", "forward_re",
                                        "forward_im"],
          [frequency, returned.real, returned.imag, forward.real, forward.imag])
    write(folder / "loop_current.dat", ["frequency", "probe_re", "probe_im"],
          [frequency, probe.real, probe.imag])
    return folder / "loop_voltage.dat", folder / "loop_current.dat"


def write(path, names, columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def two_pole(frequency, dc_gain, first_hz, second_hz):
    return dc_gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


FREQUENCY = np.logspace(1, 9, 321)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_two_pole_loop_in_ngspice(tmp_path):
    # Hand-worked: |T| = 1 at 45.50 kHz, margin 66.79 degrees, 33.98 dB at DC
    # The deck runs where it stands, so that it takes the bench's own
    # injection runs, and writes its records into tmp_path.
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout[-2000:]
    figures = measure.loop_figures(tmp_path / "loop_voltage.dat", tmp_path / "loop_current.dat")
    assert figures["phase_margin_deg"] == pytest.approx(66.79, abs=0.05)
    assert figures["crossover_khz"] == pytest.approx(45.50, rel=2e-3)
    assert figures["low_frequency_gain_db"] == pytest.approx(33.98, abs=0.01)
    assert figures["unity_crossings"] == 1


def test_return_ratio_counts_the_loading(tmp_path):
    # Zo three times Zi quarters the gain, which a voltage ratio alone
    # would read as A + Zo / Zi.
    gain = two_pole(FREQUENCY, 400.0, 1e3, 1e6)
    voltage, current = probe_files(tmp_path, FREQUENCY, gain, 3e6, 1e6)
    _, ratio = measure.return_ratio(voltage, current)
    assert ratio == pytest.approx(gain / 4, rel=1e-6)


@pytest.mark.parametrize("second_hz, margin", [(1e5, 66.79), (1e6, 88.28)])
def test_margin_of_two_poles(tmp_path, second_hz, margin):
    # 50 / (1 + jf/1k) / (1 + jf/1M) crosses at 49.99 kHz with 180 - 88.85 - 2.86
    gain = two_pole(FREQUENCY, 100.0, 1e3, second_hz)
    voltage, current = probe_files(tmp_path, FREQUENCY, gain, 1e6, 1e6)
    assert measure.loop_figures(voltage, current)["phase_margin_deg"] == \
        pytest.approx(margin, abs=0.1)


def test_worst_of_three_crossings_for_either_peak(tmp_path):
    # A resonant peak past the crossover lifts the gain through unity twice
    # more, and the worst margin is taken whichever crossing holds it.
    frequency = np.logspace(1, 9, 3201)
    for quality in (10.0, 20.0):
        peak = 1 / (1 - (frequency / 3e5) ** 2 + 1j * frequency / 3e5 / quality)
        gain = two_pole(frequency, 1000.0, 1e2, 1e9) * peak
        voltage, current = probe_files(tmp_path, frequency, gain, 1e6, 1e6)
        _, ratio = measure.return_ratio(voltage, current)
        crossings = np.nonzero(np.diff(np.sign(np.abs(ratio) - 1)))[0]
        phases = 180 + np.degrees(np.unwrap(np.angle(ratio)))[crossings]
        figures = measure.loop_figures(voltage, current)
        assert figures["unity_crossings"] == len(crossings) == 3
        assert figures["phase_margin_deg"] == pytest.approx(phases.min(), abs=2)
        assert phases.min() < phases[0] - 30


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
def test_positive_feedback_fails(tmp_path):
    gain = -two_pole(FREQUENCY, 100.0, 1e3, 1e5)
    voltage, current = probe_files(tmp_path, FREQUENCY, gain, 1e6, 1e6)
    with pytest.raises(measure.MeasureError, match="not negative feedback"):
        measure.loop_figures(voltage, current)


def test_no_unity_crossing_fails(tmp_path):
    gain = two_pole(FREQUENCY, 100.0, 1e3, 1e5)
    voltage, current = probe_files(tmp_path, FREQUENCY[:100], gain[:100], 1e6, 1e6)
    with pytest.raises(measure.MeasureError, match="does not fall to unity"):
        measure.loop_figures(voltage, current)


def test_files_swapped_fail(tmp_path, capsys):
    gain = two_pole(FREQUENCY, 100.0, 1e3, 1e5)
    voltage, current = probe_files(tmp_path, FREQUENCY, gain, 1e6, 1e6)
    assert measure.main(["loop", str(current), str(voltage)]) == 1
    assert "no column" in capsys.readouterr().err


def test_garbled_or_missing_record_fails(tmp_path, capsys):
    gain = two_pole(FREQUENCY, 100.0, 1e3, 1e5)
    voltage, current = probe_files(tmp_path, FREQUENCY, gain, 1e6, 1e6)
    text = current.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    current.write_text("\n".join(text) + "\n")
    assert measure.main(["loop", str(voltage), str(current)]) == 1
    assert "does not parse" in capsys.readouterr().err
    assert measure.main(["loop", str(voltage), str(tmp_path / "none.dat")]) == 1


def test_grids_that_differ_fail(tmp_path):
    gain = two_pole(FREQUENCY, 100.0, 1e3, 1e5)
    voltage, _ = probe_files(tmp_path, FREQUENCY, gain, 1e6, 1e6)
    other = tmp_path / "other"
    other.mkdir()
    _, current = probe_files(other, FREQUENCY * 1.01, gain, 1e6, 1e6)
    with pytest.raises(measure.MeasureError, match="one frequency grid"):
        measure.loop_figures(voltage, current)
