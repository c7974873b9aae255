# ============================================================================
# test_model.py  Known answers and failures of scripts/model.py
# ============================================================================
import argparse
import math
from pathlib import Path

import pytest

import model
import netlists
import model_records as records

ROOT  = Path(__file__).resolve().parents[1]
UA    = 1e-6
PF    = 1e-12


# Extracted core, cut down
# Device names and the order of terminals follow a Magic extraction.
CORE = """\
* memory_core, extracted by Magic
.subckt memory_core IN OUT VCASN VCASP TRACK TRACK_B READ READ_B VDD VSS
X3 xoutput_s4 g VDD VDD sky130_fd_pr__pfet_01v8 ad=14 pd=57 as=7 ps=28.5 w=28 l=4
X5 VDD g VDD VDD sky130_fd_pr__pfet_01v8 ad=15 pd=61 as=158 ps=643 w=30 l=4
X6 xmemory_s3 g VDD VDD sky130_fd_pr__pfet_01v8 ad=14 pd=57 as=7 ps=28.5 w=28 l=4
X7 g TRACK x3 VSS sky130_fd_pr__nfet_01v8 ad=0.14375 pd=1.325
+ as=0.635 ps=3.27 w=1 l=0.15
X13 VDD g xoutput_s4 VDD sky130_fd_pr__pfet_01v8 ad=7 pd=28.5 as=14 ps=57 w=28 l=4
X18 xoutput_s4 VCASP xoutput_y VDD sky130_fd_pr__pfet_01v8_lvt ad=10 pd=41 as=10 ps=41 w=20 l=0.5
X21 VDD g xmemory_s3 VDD sky130_fd_pr__pfet_01v8 ad=7 pd=28.5 as=14 ps=57 w=28 l=4
X28 x3 READ dump VSS sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=5.4 as=0.7 ps=2.7 w=2 l=0.15
X30 xmemory_s3 VCASP x3 VDD sky130_fd_pr__pfet_01v8_lvt ad=10 pd=41 as=10 ps=41 w=20 l=0.5
X33 g TRACK_B g VSS sky130_fd_pr__nfet_01v8 ad=0.14375 pd=1.325 as=0.42 ps=4.18 w=0.5 l=0.15
Cw36 TRACK g 6.093e-17
Cw72 VDD g 3.98255e-14
Cw90 g xmemory_s3 11.4464f
Cw12 VCASN VSS 2.07288e-14
.ends memory_core
"""


def statements(text=CORE):
    return netlists.core_statements(text, "core.spice")


def ekv_points(n_ut, i_spec, currents):
    return [(current, model.gm_over_id(current, n_ut, i_spec)) for current in currents]


# ----------------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------------
def test_devices_on_g_are_sorted_into_m3_m4_and_support():
    groups = netlists.classify(statements())
    names = {group: sorted(device["name"] for device in members)
             for group, members in groups.items()}
    assert names == {"m3": ["x21", "x6"], "m4": ["x13", "x3"], "support": ["x5"]}


def test_wiring_capacitance_on_g():
    expected = 6.093e-17 + 3.98255e-14 + 11.4464e-15
    assert netlists.wiring_capacitance(statements()) == pytest.approx(expected, rel=1e-12)


def test_probe_names_the_inner_device():
    device = netlists.classify(statements())["m3"][0]
    assert netlists.probe(device, "gm") == "@m.xdut.xcore.x6.msky130_fd_pr__pfet_01v8[gm]"


def test_core_without_the_track_switch_fails():
    text = "\n".join(line for line in CORE.splitlines() if not line.startswith(("X7 ", "+")))
    with pytest.raises(netlists.NetlistError, match="no m3 device"):
        netlists.classify(statements(text))


def test_nmos_gate_on_g_fails():
    text = CORE.replace(".ends", "X40 VSS g dump VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    with pytest.raises(netlists.NetlistError, match="x40"):
        netlists.classify(statements(text))


def test_missing_core_fails():
    with pytest.raises(netlists.NetlistError, match="no complete .subckt memory_core"):
        netlists.core_statements(CORE.replace(".ends memory_core", ""), "core.spice")


# Schematic core, cut down
# The core instantiates its blocks, which are flattened into it.
SCHEMATIC = """\
.subckt memory_cell G X3 VCASP TRACK TRACK_B VDD VSS
XM3_1 S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2 as=2 pd=14.6 ps=14.6
XM3C  S3 VCASP X3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XST   G TRACK X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS1  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2 as=2 pd=14.6 ps=14.6
.ends memory_cell
.subckt output_stage G OUT VCASP VDD
XM4_1 S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=7 ad=2 as=2 pd=14.6 ps=14.6
XM4C  S4 VCASP OUT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends output_stage
.subckt memory_core IN OUT VCASN VCASP TRACK TRACK_B READ READ_B VDD VSS
XMEMORY G X3 VCASP TRACK TRACK_B VDD VSS memory_cell
XOUTPUT G OUT VCASP VDD output_stage
.ends memory_core
"""


def test_schematic_core_is_flattened_with_instance_paths():
    found = statements(SCHEMATIC)
    assert "xmemory.xst g track x3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 " \
           "pd=2.58 ps=2.58" in found
    groups = netlists.classify(found)
    names = {group: [device["name"] for device in members] for group, members in groups.items()}
    assert names == {"m3": ["xmemory.xm3_1"], "m4": ["xoutput.xm4_1"], "support": ["xmemory.xcs1"]}
    assert netlists.probe(groups["m3"][0], "gm") == \
        "@m.xdut.xcore.xmemory.xm3_1.msky130_fd_pr__pfet_01v8[gm]"


def test_instance_with_a_wrong_node_count_fails():
    text = SCHEMATIC.replace("XOUTPUT G OUT VCASP VDD", "XOUTPUT G OUT VDD")
    with pytest.raises(netlists.NetlistError, match="xoutput has 3 nodes"):
        statements(text)


def test_extracted_core_is_kept_as_written():
    found = statements()
    assert found[0] == "X3 xoutput_s4 g VDD VDD sky130_fd_pr__pfet_01v8 ad=14 pd=57 as=7 " \
                       "ps=28.5 w=28 l=4"
    assert len(found) == 14


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def test_ekv_fit_returns_its_own_parameters():
    n_ut, i_spec = model.fit_ekv(ekv_points(0.0514, 20.1 * UA, (5.04 * UA, 11.04 * UA)))
    assert n_ut == pytest.approx(0.0514, rel=1e-6)
    assert i_spec == pytest.approx(20.1 * UA, rel=1e-6)


def test_ekv_fit_takes_points_in_either_order():
    points = ekv_points(0.045, 3 * UA, (11 * UA, 5 * UA))
    assert model.fit_ekv(points) == pytest.approx((0.045, 3 * UA), rel=1e-6)


def test_ekv_fit_of_a_rising_gm_over_id_fails():
    points = ekv_points(0.045, 3 * UA, (5 * UA, 11 * UA))
    with pytest.raises(model.ModelError, match="fits no EKV slope"):
        model.fit_ekv([(points[0][0], points[1][1]), (points[1][0], points[0][1])])


def test_ekv_fit_of_a_garbled_point_fails():
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_ekv([(5 * UA, math.nan), (11 * UA, 14.0)])


def test_step_solve_returns_copy_share_and_injection():
    n_ut, i_spec = 0.0514, 20.1 * UA
    points = [(current, 0.0053 + model.gm_over_id(current, n_ut, i_spec) * -2.7e-4)
              for current in (5 * UA, 11 * UA)]
    copy, injection = model.solve_step(points, n_ut, i_spec)
    assert copy == pytest.approx(0.0053, rel=1e-9)
    assert injection == pytest.approx(-2.7e-4, rel=1e-9)


def run_figures(current, share, n_ut, i_spec, cgg, rate):
    ratio = model.gm_over_id(current, n_ut, i_spec)
    error = share + model.droop_share(current, n_ut, i_spec, rate, model.STEP_HOLD)
    return {"m3_id": current, "m3_gm": ratio * current, "g_cgg": cgg,
            "error_signed_pct": 100 * error, "g_rate": 0.0}


def test_fit_from_synthetic_runs():
    n_ut, i_spec, rate = 0.05, 15 * UA, -0.4
    shares = {current: 0.004 + model.gm_over_id(current, n_ut, i_spec) * 3e-4
              for current in model.STEP_CURRENTS}
    runs = [run_figures(current, shares[current], n_ut, i_spec, cgg, rate)
            for current, cgg in zip(model.STEP_CURRENTS, (5.0 * PF, 5.4 * PF))]
    parameters = model.fit(runs, {"g_rate": rate}, 0.1 * PF)

    assert parameters["CG_F"] == pytest.approx(5.3 * PF, rel=1e-9)
    assert parameters["N_UT_V"] == pytest.approx(n_ut, rel=1e-6)
    assert parameters["I_SPEC_A"] == pytest.approx(i_spec, rel=1e-6)
    assert parameters["COPY_SHARE"] == pytest.approx(0.004, rel=1e-6)
    assert parameters["INJECTION_V"] == pytest.approx(3e-4, rel=1e-6)
    assert parameters["LEAK_G_A"] == pytest.approx(-0.4 * 5.3 * PF, rel=1e-9)


# ----------------------------------------------------------------------------
# Logs and parameter files
# ----------------------------------------------------------------------------
LOG = """\
m3_gm = 8.1165984337e-05
m3_id = 5.0404943292e-06
edge                =  3.000116e-05 targ=  3.000116e-05 trig=  0.000000e+00
iout_mean           =  -4.742239e-09 from=  3.800120e-05 to=  4.000122e-05
error_signed_pct = 9.4844780000e-02
"""


def test_log_figures_are_read():
    figures = netlists.read_figures(LOG, ["m3_gm", "iout_mean", "error_signed_pct"], "run.log")
    assert figures == {"m3_gm": 8.1165984337e-05, "iout_mean": -4.742239e-09,
                       "error_signed_pct": 9.4844780000e-02}


def test_missing_log_figure_fails():
    with pytest.raises(netlists.NetlistError, match="no value for g_rate"):
        netlists.read_figures(LOG, ["m3_gm", "g_rate"], "run.log")


def test_garbled_log_figure_fails():
    with pytest.raises(netlists.NetlistError, match="does not parse"):
        netlists.read_figures(LOG.replace("9.4844780000e-02", "nan"), ["error_signed_pct"], "run.log")


def test_ngspice_error_lines_are_found():
    assert netlists.ngspice_errors(LOG + "Error: no such vector edge\n") == [
        "Error: no such vector edge"]
    assert netlists.ngspice_errors(LOG) == []


def test_parameter_file_round_trip(tmp_path):
    parameters = dict(zip(model.PARAMETERS, (5.3e-12, 0.0514, 2.01e-5, 0.0053, -2.7e-4, -1.9e-12)))
    model.write_parameters(tmp_path / "parameters.txt", parameters, "tt")
    assert model.read_parameters(tmp_path / "parameters.txt") == pytest.approx(parameters, rel=1e-9)


def test_parameter_file_without_leakage_fails(tmp_path):
    parameters = dict(zip(model.PARAMETERS, (5.3e-12, 0.0514, 2.01e-5, 0.0053, -2.7e-4, -1.9e-12)))
    model.write_parameters(tmp_path / "parameters.txt", parameters, "tt")
    text = (tmp_path / "parameters.txt").read_text()
    (tmp_path / "parameters.txt").write_text(text.replace("LEAK_G_A", "LEAK_G"))
    with pytest.raises(netlists.NetlistError, match="leak_g_a"):
        model.read_parameters(tmp_path / "parameters.txt")


def test_bench_without_signoff_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    out, err = capsys.readouterr()
    assert "agreement_pp" not in out
    assert "SIGNOFF_DIR is not set" in err


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
# Icarus is needed here: if it is missing, these tests fail.
def model_error(tmp_path, iin, thold, **changes):
    parameters = dict(zip(model.PARAMETERS, (5.3e-12, 0.05, 20e-6, 0.0, 0.0, 0.0)))
    parameters.update(changes)
    return model.run_model(model.compile_model(tmp_path, parameters), iin, thold)


def test_model_step_from_copy_share(tmp_path):
    assert model_error(tmp_path, 10 * UA, 100e-6, COPY_SHARE=0.004) == pytest.approx(0.4, rel=1e-4)


def test_model_step_from_injection(tmp_path):
    expected = 100 * model.gm_over_id(10 * UA, 0.05, 20e-6) * 3e-4
    assert model_error(tmp_path, 10 * UA, 100e-6, INJECTION_V=3e-4) == pytest.approx(expected,
                                                                                     rel=1e-4)


def test_model_droop_from_leakage(tmp_path):
    # A current out of G lowers it and raises the held current
    rate = -1e-12 / 5.3e-12
    expected = 100 * model.droop_share(10 * UA, 0.05, 20e-6, rate, 1e-3)
    error = model_error(tmp_path, 10 * UA, 1e-3, LEAK_G_A=-1e-12)
    assert expected < 0
    assert error == pytest.approx(expected, rel=2e-3)


def test_model_run_with_a_too_short_hold_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model_error(tmp_path, 10 * UA, 1e-6)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------


def test_sweep_without_parameters_records_every_point_as_failed(tmp_path):
    args = argparse.Namespace(out=str(tmp_path / "runs"), table=str(tmp_path / "hold"))
    assert records.hold_sweep(args) == 1

    first, header, rows = records.read_table(tmp_path / "hold")
    assert first.startswith("Generated by make model-hold (scripts/model_records.py) at commit ")
    assert header == ["hold_us", *records.CORNERS]
    assert len(rows) == len(records.HOLDS_US)
    assert all(cell == "failed" for row in rows for cell in row[1:])
    text = (tmp_path / "hold.txt").read_text()
    assert text.startswith("Generated by make model-hold")
    assert all(f"  {corner}: " in text for corner in records.CORNERS)


# ----------------------------------------------------------------------------
# Extracted macro
# ----------------------------------------------------------------------------
# The drawn macro is extracted flat, with the core's nets named xcore_<net>
# and the bias's and drivers' nets beside them.
MACRO = """\
* ambient_memory, extracted by Magic
.subckt ambient_memory VDD VSS IN OUT IBIAS TRACK READ KEEP
X3 xcore_xoutput_s4 xcore_g VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=4
X5 VDD xcore_g VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4
X6 xcore_xmemory_s3 xcore_g VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=4
X7 xcore_g track_s xcore_x3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 VDD vcasp vcasp VDD sky130_fd_pr__pfet_01v8 w=4 l=4
X30 xcore_xmemory_s3 vcasp xcore_x3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5
X33 xcore_g track_b xcore_g VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Cw36 track_s xcore_g 6.093e-17
Cw37 xcore_x3 VSS 1e-14
.ends ambient_memory
"""


def macro_file(tmp_path, text=MACRO):
    path = tmp_path / "ambient_memory.spice"
    path.write_text(text)
    return path


def test_macro_core_is_found_under_its_own_net_names(tmp_path):
    path = macro_file(tmp_path)
    assert netlists.scope_of(path) is netlists.FLAT
    groups = netlists.classify(netlists.statements(netlists.read_core(path)))
    names = {group: sorted(device["name"] for device in members)
             for group, members in groups.items()}
    assert names == {"m3": ["x6"], "m4": ["x3"], "support": ["x5"]}
    assert netlists.wiring_capacitance(netlists.statements(netlists.read_core(path))) == \
        pytest.approx(6.093e-17, rel=1e-12)


def test_macro_probes_name_the_flat_device_and_g(tmp_path):
    path = macro_file(tmp_path)
    scope = netlists.scope_of(path)
    device = netlists.classify(netlists.statements(netlists.read_core(path)))["m3"][0]
    assert netlists.probe(device, "gm", scope) == "@m.xdut.x6.msky130_fd_pr__pfet_01v8[gm]"
    assert any("v(xdut.xcore_g)" in line for line in netlists.hold_measures(scope=scope))
    assert not any(line.lower().startswith(".subckt ambient_memory")
                   for line in netlists.hold_circuit(scope))


def test_leaves_keep_the_top_cell_and_the_core_path(tmp_path):
    path = tmp_path / "memory_core.spice"
    path.write_text(CORE)
    scope = netlists.scope_of(path)
    assert scope is netlists.LEAVES
    assert any(line.lower().startswith(".subckt ambient_memory")
               for line in netlists.hold_circuit(scope))
    assert any("v(xdut.xcore.g)" in line for line in netlists.hold_measures(scope=scope))


def test_netlist_with_neither_core_nor_macro_fails(tmp_path):
    path = macro_file(tmp_path, MACRO.replace("ambient_memory", "other_cell"))
    with pytest.raises(netlists.NetlistError, match="no complete .subckt ambient_memory"):
        netlists.read_core(path)
