# ============================================================================
# test_rejection.py  Equations, tables and model runs of scripts/rejection.py
# ============================================================================
import math

import pytest

import model
import rejection

NANO = 1e-9

# Window of the pulse figure, from the sampling edge
WINDOW_START = 49.75e-6
WINDOW_STOP  = 97.5e-6


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def test_rejection_of_a_thousandth_is_sixty_db():
    assert rejection.rejection_db(2e-6, 2e-9) == pytest.approx(60.0)
    assert rejection.rejection_db(2e-6, -2e-9) == pytest.approx(60.0)


def test_zero_residue_has_no_rejection():
    with pytest.raises(rejection.RejectionError):
        rejection.rejection_db(2e-6, 0.0)


def test_worst_residue_is_taken_in_magnitude():
    assert rejection.worst_residue([1.0, -3.0, 2.5]) == (1, -3.0)


def test_phase_of_an_index():
    assert rejection.phase_degrees(4, 16) == 90


def test_pair_keeps_the_difference_at_each_phase():
    assert rejection.pair_residues([3.0, -1.0], [2.5, -1.5]) == [0.5, 0.5]


def test_pair_of_unequal_phase_counts_fails():
    with pytest.raises(rejection.RejectionError):
        rejection.pair_residues([1.0, 2.0], [1.0])


def test_a_to_b_spread_at_three_sigma():
    assert rejection.ab_spread(0.01) == pytest.approx(0.03 * math.sqrt(2))


def test_channel_spread_splits_gain_and_held_copy():
    # The held copy moves residue1 alone, and the gain moves pulse1 alone.
    helds = [-10.0, 0.0, 10.0, 0.0]
    gains = [1000.0, 1005.0, 1000.0, 995.0]
    runs = [{"pulse1_na": gain + held, "residue1_na": held} for gain, held in zip(gains, helds)]
    gain, held = rejection.channel_spread(runs, ambient=5e-6, pulse=1e-6)
    assert gain == pytest.approx(math.sqrt(50 / 3) * NANO / 1e-6)
    assert held == pytest.approx(math.sqrt(200 / 3) * NANO / 5e-6)


def test_channel_spread_needs_three_seeds():
    with pytest.raises(rejection.RejectionError):
        rejection.channel_spread([{"pulse1_na": 1.0, "residue1_na": 0.0}] * 2)


def test_quadrature_sum():
    assert rejection.quadrature(3.0, -4.0) == pytest.approx(5.0)


def test_edge_phase_error():
    assert rejection.edge_phase_error(42.5e-6 + 1e-6, 1000) == pytest.approx(0.36)


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------
OUTPUT = """\
reference_a = 1.0e-06
residue_0_a = 2.0e-09
residue_1_a = -3.0e-09
memory_model_ambient_tb: done
"""


def test_residues_of_a_model_run():
    assert rejection.read_residues(OUTPUT, 2) == [2.0e-9, -3.0e-9]


def test_unfinished_model_run_fails():
    with pytest.raises(rejection.RejectionError, match="did not finish"):
        rejection.read_residues(OUTPUT.replace("done", "stopped"), 2)


def test_missing_phase_fails():
    with pytest.raises(rejection.RejectionError, match="residue_2_a"):
        rejection.read_residues(OUTPUT, 3)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def sweep_rows(corners, frequencies):
    return [{"corner": corner, "frequency_hz": f"{frequency:g}", "case": "channel",
             "rejection_db": "failed" if corner == "ff" else f"{20 + k:.4f}"}
            for k, corner in enumerate(corners) for frequency in frequencies]


def test_corner_table(monkeypatch):
    monkeypatch.setattr(rejection, "CORNERS", ("tt", "ss", "ff"))
    monkeypatch.setattr(rejection, "FREQUENCIES", (100, 1000))
    table = rejection.corner_table(sweep_rows(("tt", "ss", "ff"), (100, 1000)), "channel")
    assert table == [["100 Hz", "20.0", "21.0", "failed"], ["1 kHz", "20.0", "21.0", "failed"]]


def test_corner_table_with_a_missing_corner_fails(monkeypatch):
    monkeypatch.setattr(rejection, "CORNERS", ("tt", "ss"))
    monkeypatch.setattr(rejection, "FREQUENCIES", (100,))
    with pytest.raises(rejection.RejectionError, match="ss"):
        rejection.corner_table(sweep_rows(("tt",), (100,)), "channel")


def test_csv_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    rejection.write_csv(path, ["corner", "value"], [["tt", "1.5"]], {"netlist": "schematic"})
    source, notes, rows = rejection.read_csv(path, ["corner", "value"])
    assert source[0] == "rejection"
    assert notes == {"netlist": "schematic"}
    assert rows == [{"corner": "tt", "value": "1.5"}]


def test_csv_with_a_garbled_row_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    rejection.write_csv(path, ["corner", "value"], [["tt", "1.5"]], {})
    path.write_text(path.read_text().replace("tt,1.5", "tt 1.5"))
    with pytest.raises(rejection.RejectionError, match="does not parse"):
        rejection.read_csv(path, ["corner", "value"])


def test_csv_of_another_generator_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text("# Generated by make noise (x) at commit 1a2b3c4, clean tree\ncorner\ntt\n")
    with pytest.raises(rejection.RejectionError, match="make rejection"):
        rejection.read_csv(path, ["corner"])


def test_runs_of_two_commits_are_not_mixed():
    with pytest.raises(rejection.RejectionError, match="different commits"):
        rejection.common_source([("rejection", "1a2b3c4", True), ("rejection", "5d6e7f8", True)])


def test_paragraph_lines_fit():
    lines = rejection.paragraph("word " * 60, width=30)
    assert lines[-1] == ""
    assert all(len(line) <= 30 for line in lines)


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
# Icarus is needed here: if it is missing, these tests fail.
# With no step, no leakage and a small CG, the memory holds the input at
# the sampling edge, so the residue is the sine's mean over the window less
# its value at the edge.
def ideal_residue(frequency, phase):
    omega = 2 * math.pi * frequency
    mean = (math.cos(omega * WINDOW_START + phase) - math.cos(omega * WINDOW_STOP + phase)) / \
        (omega * (WINDOW_STOP - WINDOW_START))
    return rejection.AMPLITUDE * (mean - math.sin(phase))


@pytest.fixture(scope="module")
def ideal_binary(tmp_path_factory):
    parameters = dict(zip(model.PARAMETERS, (1e-15, 0.05, 20e-6, 0.0, 0.0, 0.0)))
    return model.compile_model(tmp_path_factory.mktemp("model"), parameters, name="ambient",
                               top=rejection.TOP)


@pytest.mark.parametrize("frequency", [100, 1000])
def test_ideal_memory_leaves_the_drift_over_the_hold(ideal_binary, frequency):
    residues = rejection.model_residues(ideal_binary, frequency, phases=4)
    for k, residue in enumerate(residues):
        expected = ideal_residue(frequency, math.pi / 2 * k)
        assert residue == pytest.approx(expected, rel=2e-3, abs=0.05 * NANO)


def test_pair_of_ideal_memories_scales_with_the_gain_spread(ideal_binary):
    channel_a = rejection.model_residues(ideal_binary, 1000, phases=4)
    channel_b = rejection.model_residues(ideal_binary, 1000, phases=4, gain=1.02)
    for a, pair in zip(channel_a, rejection.pair_residues(channel_a, channel_b)):
        assert pair == pytest.approx(-0.02 * a, rel=1e-3, abs=0.01 * NANO)


def test_held_spread_adds_the_sampled_change(ideal_binary):
    # B holds 1 % more, so it loses 1 % of the sine's value at the edge.
    channel_a = rejection.model_residues(ideal_binary, 100, phases=4)
    channel_b = rejection.model_residues(ideal_binary, 100, phases=4, held_spread=0.01)
    pair = rejection.pair_residues(channel_a, channel_b)
    expected = [0.01 * rejection.AMPLITUDE * math.sin(math.pi / 2 * k) for k in range(4)]
    assert pair == pytest.approx(expected, abs=0.01 * NANO)
