# ============================================================================
# test_records.py  Parsing and failures of the record programs
# ============================================================================
import sys
import tomllib
from pathlib import Path

import pytest

import cap_comparison
import crossings
import record_runs

ROOT = Path(__file__).resolve().parents[1]


LOG = """\
hold tt iin=1e-05 thold=0.0001: edge=3.0001e-05, error_pct=0.091094, error_signed_pct=-0.091094
hold ss iin=1e-05 thold=0.001: edge=3.0001e-05, error_pct=0.5 and 4 more
track ff: the deck failed: no such vector g
row transfer_error, met: 0.09109439 % (at most 2) at tt iin=1e-05 thold=0.0001
Not a sign-off. Configured netlists; runs in build/signoff/x/spec
"""

CELL = """\
.subckt memory_cell G X3 DUMP VCASP TRACK TRACK_B READ VDD VSS
XM3A  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2 as=2 pd=14.6 ps=14.6
* Support capacitor
XCS1  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCS2  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends memory_cell
"""

KIT = """\
.param sw_cap_mim_ca = {2e-15+corner_factor*1e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


# ----------------------------------------------------------------------------
# signoff's log
# ----------------------------------------------------------------------------
def test_parse_log():
    runs, rows = record_runs.parse_log(LOG)
    assert [(run.bench, run.corner) for run in runs] == [("hold", "tt"), ("hold", "ss"),
                                                         ("track", "ff")]
    assert runs[0].where == {"iin": "1e-05", "thold": "0.0001"}
    assert runs[0].figures["error_signed_pct"] == pytest.approx(-0.091094)
    assert not runs[0].truncated and not runs[0].message
    assert runs[1].truncated and runs[1].figures["error_pct"] == 0.5
    assert runs[2].message == "the deck failed: no such vector g" and not runs[2].figures
    assert rows == {"transfer_error": ("met", "0.09109439 % (at most 2) at tt iin=1e-05 "
                                              "thold=0.0001")}


def test_parse_log_non_finite_figure_is_a_message():
    runs, _ = record_runs.parse_log("hold tt: error_pct=nan, error_na=3\n")
    assert runs[0].message == "error_pct=nan, error_na=3"
    assert not runs[0].figures


# ----------------------------------------------------------------------------
# Support capacitor
# ----------------------------------------------------------------------------
def test_support_devices():
    devices = cap_comparison.support_devices(CELL.splitlines())
    assert [(device["name"], device["w"], device["l"]) for device in devices] == [
        ("XCS1", 30.0, 4.0), ("XCS2", 20.0, 2.0)]


@pytest.mark.parametrize("damage", ["gate", "none", "apart"])
def test_support_device_failures(damage):
    text = {"gate": CELL.replace("XCS2  VDD G", "XCS2  VDD X3"),
            "none": CELL.replace("XCS", "XCM"),
            "apart": CELL.replace("XCS2", "XM3B  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7 "
                                          "l=4\nXCS2")}[damage]
    with pytest.raises(record_runs.RecordError):
        cap_comparison.support_devices(text.splitlines())


def kit_folder(tmp_path, monkeypatch, text=KIT):
    path = tmp_path / cap_comparison.KIT_CAP.format(cap="nom")
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_kit_mim(tmp_path, monkeypatch):
    kit_folder(tmp_path, monkeypatch)
    kit = cap_comparison.kit_mim("nom")
    assert kit["area_ff"] == pytest.approx(2.1)
    assert kit["edge_um"] == pytest.approx(0.15)
    assert cap_comparison.mim_capacitance(kit, 9.85, 2) == pytest.approx(420.0)


def test_kit_mim_failures(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(record_runs.RecordError):
        cap_comparison.kit_mim("nom")
    kit_folder(tmp_path, monkeypatch, KIT.replace("sw_cap_mim_dw", "sw_cap_mim_dx"))
    with pytest.raises(record_runs.RecordError):
        cap_comparison.kit_mim("nom")


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def margins(**changes):
    figures = dict.fromkeys(crossings.MARGINS + crossings.HEADROOM_DETAIL, 200.0)
    figures.update(changes)
    return figures


def test_headroom_least_margin_both_orders():
    assert crossings.headroom_figure(margins(m3_margin_read_mv=40.0, m4c_margin_track_mv=60.0)) \
        == (40.0, "m3_margin_read")
    assert crossings.headroom_figure(margins(m3_margin_read_mv=60.0, m4c_margin_track_mv=40.0)) \
        == (40.0, "m4c_margin_track")


def test_headroom_missing_figure():
    figures = margins()
    del figures["m2c_margin_read_mv"]
    value, detail = crossings.headroom_figure(figures)
    assert value is None and "m2c_margin_read_mv" in detail


def test_crossing_config(tmp_path):
    with open(crossings.crossing_config(tmp_path), "rb") as stream:
        config = tomllib.load(stream)
    assert config["include"] == str(record_runs.CONFIG)
    assert [corner["name"] for corner in config["corner"]] == ["ff_lowvdd", "ss_lowrc",
                                                              "ff_highrc"]
    assert config["corner"][0]["vdd"] == 1.62


# ----------------------------------------------------------------------------
# Command lines
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("program", [cap_comparison, crossings])
def test_no_out_folder(program):
    with pytest.raises(SystemExit) as stop:
        program.main([])
    assert stop.value.code != 0


@pytest.mark.parametrize("program", [cap_comparison, crossings])
def test_missing_signoff_fails(program, tmp_path, monkeypatch, capsys):
    code = program.main(["--out", str(tmp_path / "out"), "--signoff",
                         str(tmp_path / "absent")])
    assert code != 0
    assert capsys.readouterr().err.strip()
