# ============================================================================
# test_leakage.py  Devices on G and failures of scripts/leakage.py
# ============================================================================
import sys
from pathlib import Path

import pytest

import leakage
import netlists

ROOT    = Path(__file__).resolve().parents[1]


CORE = """\
* memory_core, flat
.subckt memory_core IN OUT VCASN VCASP TRACK TRACK_B READ READ_B VDD VSS
X0 VDD G S3 VDD sky130_fd_pr__pfet_01v8 ad=7 pd=28.5 as=14 ps=57 w=28 l=4
X1 G TRACK x3 VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.3
+ as=0.64 ps=3.3 w=1 l=0.15
X2 g__1 TRACK_B g VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.3 as=0.42 ps=4.2 w=0.5 l=0.15
X3 x3 READ dump VSS sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=5.4 as=0.7 ps=2.7 w=2 l=0.15
Cw0 g VSS 5.5e-15
Rw0 g g__1 2.1
.ends memory_core
"""


BIAS = """\
* cascode_bias, extracted
.subckt cascode_bias IBIAS VCASN VCASP KL VDD VSS
X0 VDD VCASP VCASP VDD sky130_fd_pr__pfet_01v8 ad=2 pd=9 as=2 ps=9 w=4 l=4
.ends
"""

KEEP = """\
* keepalive_source, extracted
.subckt keepalive_source IN KL VCASP KEEP_B VDD
X0 IN VCASP VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=9 as=1 ps=9 w=4 l=8
.ends
"""

DRIVERS = """\
* switch_drivers, extracted
.subckt switch_drivers TRACK READ KEEP TRACK_S TRACK_B READ_S READ_B KEEP_B VDD VSS
X0 TRACK_B TRACK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
.ends
"""

# Support pair, M3 behind its cascode and the track switch, and M4
DECK_CORE = CORE.replace("X0 VDD G S3 VDD", "X0 S3 G VDD VDD").replace(
    "Cw0", "X4 VDD G VDD VDD sky130_fd_pr__pfet_01v8 ad=15 pd=61 as=15 ps=61 w=30 l=7\n"
           "X5 S4 G VDD VDD sky130_fd_pr__pfet_01v8 ad=7 pd=28.5 as=14 ps=57 w=49 l=7\n"
           "X6 S3 VCASP x3 VDD sky130_fd_pr__pfet_01v8 ad=10 pd=41 as=10 ps=41 w=20 l=0.5\n"
           "Cw0")


def core_file(tmp_path, text=CORE):
    path = tmp_path / "memory_core.spice"
    path.write_text(text)
    return path


def block_files(tmp_path, bias=BIAS, keep=KEEP, drivers=DRIVERS):
    paths = [tmp_path / "cascode_bias.spice", tmp_path / "keepalive_source.spice",
             tmp_path / "switch_drivers.spice"]
    for path, text in zip(paths, (bias, keep, drivers)):
        path.write_text(text)
    return paths


def log_file(tmp_path, currents, edit=lambda line: line):
    lines = []
    for name, _, _ in leakage.RUNS:
        lines += [f"error_pct_{name} = 2.5", f"g_drift_uv_ms_{name} = -400.0",
                  f"cg_pf_{name} = 5.0",
                  f"g_start_{name}       =  6.8e-01"]
        lines += [f"current{index}_{name}     =  {value * 1e-12:e} from= 1e-05 to= 5e-03"
                  for index, value in currents.items()]
    path = tmp_path / "leakage.log"
    path.write_text("".join(f"{edited}\n" for edited in map(edit, lines) if edited))
    return path


def run(capsys, *argv):
    code = leakage.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


# ----------------------------------------------------------------------------
# Devices and their rows
# ----------------------------------------------------------------------------
def test_devices_on_g(tmp_path):
    devices = leakage.devices_on_g(netlists.read_core(core_file(tmp_path)))
    assert [(device["name"], device["on_g"]) for device in devices] == [
        ("x0", ["gate"]), ("x1", ["drain"]), ("x2", ["drain", "source"])]
    assert devices[1]["model"] == "sky130_fd_pr__nfet_01v8"


def test_rows_count_into_g(tmp_path):
    table = leakage.rows(leakage.devices_on_g(netlists.read_core(core_file(tmp_path))))
    kinds = [(row["device"], row["terminal"], row["kind"]) for row in table]
    assert kinds == [("x0", "gate", "gate"),
                     ("x1", "drain", "junction"), ("x1", "drain", "channel"),
                     ("x2", "drain", "junction"), ("x2", "drain", "channel"),
                     ("x2", "source", "junction"), ("x2", "source", "channel")]
    probe = "@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8"
    assert table[0]["expression"] is None
    assert table[1]["expression"] == f"{probe}[ibd]"
    assert table[2]["expression"].startswith(f"-1 * {probe}[id] * ")
    assert table[5]["expression"].endswith("[ibs]")
    assert not table[6]["expression"].startswith("-1")


def test_report_sums_the_devices(tmp_path, capsys):
    path = core_file(tmp_path)
    table = leakage.rows(leakage.devices_on_g(netlists.read_core(path)))
    log = log_file(tmp_path, {1: -0.7, 2: -0.001, 3: -0.6, 4: 0.002, 5: -0.5, 6: -0.002})

    code, out, _ = run(capsys, "report", path, log, "--blocks", *block_files(tmp_path))
    assert code == 0
    assert len(table) == 7
    assert out.count("not modelled") == len(leakage.RUNS)
    total = [line for line in out.splitlines() if line.startswith("sum of the devices")]
    assert total[0].split()[4:] == ["-1.801"] * len(leakage.RUNS)

    # 5 pF at -400 uV/ms is -2 pA, and -1.801 pA balances 4.5 pF
    slope = [line for line in out.splitlines() if line.startswith("CG dV(G)/dt")]
    assert slope[0].split()[2:] == ["-2"] * len(leakage.RUNS)
    balance = [line for line in out.splitlines() if line.startswith("CG that balances")]
    assert balance[0].split()[-len(leakage.RUNS):] == ["4.5"] * len(leakage.RUNS)


# ----------------------------------------------------------------------------
# Bias and drivers in the deck
# ----------------------------------------------------------------------------
def kit_root(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / "sky130A/libs.tech/combined/sky130.lib.spice"
    kit.parent.mkdir(parents=True)
    kit.write_text("* kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def test_deck_includes_the_given_blocks(tmp_path, capsys, monkeypatch):
    kit_root(tmp_path, monkeypatch)
    bias, keep, drivers = block_files(tmp_path)
    deck = tmp_path / "leakage.sp"
    code, _, err = run(capsys, "deck", core_file(tmp_path, DECK_CORE), deck,
                       "--blocks", drivers, keep, bias)
    assert code == 0, err
    lines = deck.read_text().splitlines()
    includes = [line.split()[1] for line in lines if line.lower().startswith(".include")]
    assert includes == [str(bias.resolve()), str(keep.resolve()), str(drivers.resolve())]
    assert "cascode_bias.spice, keepalive_source.spice, switch_drivers.spice" in lines[0]
    assert not [line for line in lines if "cells/" in line]


@pytest.mark.parametrize("corner, process, vdd", [("tt", "tt", "1.8"), ("ff", "ff", "1.98"),
                                                   ("ss", "ss", "1.62")])
def test_deck_takes_the_corner_process_and_supply(tmp_path, capsys, monkeypatch, corner,
                                                  process, vdd):
    kit_root(tmp_path, monkeypatch)
    deck = tmp_path / "leakage.sp"
    code, _, err = run(capsys, "deck", core_file(tmp_path, DECK_CORE), deck,
                       "--blocks", *block_files(tmp_path), "--corner", corner)
    assert code == 0, err
    lines = deck.read_text().splitlines()
    assert [line.split()[-1] for line in lines if line.startswith(".lib ")] == [process]
    assert f".param vdd={vdd}" in lines
    assert lines.index(f".param vdd={vdd}") > lines.index(".endc")


def test_deck_of_an_unknown_corner_fails(tmp_path, capsys, monkeypatch):
    kit_root(tmp_path, monkeypatch)
    deck = tmp_path / "leakage.sp"
    code, _, err = run(capsys, "deck", core_file(tmp_path, DECK_CORE), deck,
                       "--blocks", *block_files(tmp_path), "--corner", "slowest")
    assert code != 0 and "no corner slowest" in err
    assert not deck.exists()


@pytest.mark.parametrize("damage", ["missing bias", "no keep-alive", "no drivers", "drivers twice",
                                    "absent file"])
def test_deck_block_failures(tmp_path, capsys, monkeypatch, damage):
    kit_root(tmp_path, monkeypatch)
    bias, keep, drivers = block_files(tmp_path)
    copy = tmp_path / "copy.spice"
    copy.write_text(DRIVERS)
    blocks = {"missing bias": [keep, drivers],
              "no keep-alive": [bias, drivers],
              "no drivers": [bias, keep],
              "drivers twice": [bias, keep, drivers, copy],
              "absent file": [bias, keep, tmp_path / "absent.spice"]}[damage]
    deck = tmp_path / "leakage.sp"
    code, _, err = run(capsys, "deck", core_file(tmp_path, DECK_CORE), deck, "--blocks", *blocks)
    assert code != 0
    assert err.strip()
    assert not deck.exists()


def test_report_needs_the_blocks(tmp_path, capsys):
    path = core_file(tmp_path)
    log = log_file(tmp_path, dict.fromkeys(range(1, 7), -0.1))
    bias, keep, _ = block_files(tmp_path)
    code, out, err = run(capsys, "report", path, log, "--blocks", bias, keep)
    assert code != 0
    assert "switch_drivers" in err


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("damage", ["missing file", "no core", "no device", "pmos source",
                                    "body", "diode", "three nodes"])
def test_deck_failures(tmp_path, capsys, damage):
    text = CORE
    if damage == "no core":
        text = CORE.replace("memory_core", "memory_cell")
    elif damage == "no device":
        text = CORE.replace(" G ", " GX ").replace(" g__1 ", " X3 ").replace(" g ", " X3 ")
    elif damage == "pmos source":
        text = CORE.replace("X0 VDD G S3", "X0 VDD G G")
    elif damage == "body":
        text = CORE.replace("X3 x3 READ dump VSS", "X3 x3 READ dump g")
    elif damage == "diode":
        text = CORE.replace("Cw0", "D0 VSS g sky130_fd_pr__diode_pw2nd_05v5 area=1\nCw0")
    elif damage == "three nodes":
        text = CORE.replace("X0 VDD G S3 VDD", "X0 VDD G S3")
    path = core_file(tmp_path, text)
    if damage == "missing file":
        path = tmp_path / "absent.spice"
    code, out, err = run(capsys, "deck", path, tmp_path / "leakage.sp",
                         "--blocks", *block_files(tmp_path))
    assert code != 0
    assert err.strip()
    assert not (tmp_path / "leakage.sp").exists()


@pytest.mark.parametrize("damage", ["missing log", "missing figure", "nan", "no cg"])
def test_report_failures(tmp_path, capsys, damage):
    path = core_file(tmp_path)
    currents = dict.fromkeys(range(1, 7), -0.1)
    if damage == "missing log":
        log = tmp_path / "absent.log"
    elif damage == "missing figure":
        log = log_file(tmp_path, currents, lambda line: "" if line.startswith("current4_t85 ") else line)
    elif damage == "nan":
        log = log_file(tmp_path, currents, lambda line: line.replace("-400.0", "nan"))
    else:
        log = log_file(tmp_path, currents, lambda line: "" if line.startswith("cg_pf_t27 ") else line)
    code, out, err = run(capsys, "report", path, log, "--blocks", *block_files(tmp_path))
    assert code != 0
    assert err.strip()


# ----------------------------------------------------------------------------
# Tables for the datasheet
# ----------------------------------------------------------------------------
CURRENTS_RST = """\
==================  ========  ========  ============  ============  ============  ============
Device              Terminal  Path      27 C, 1 pS    85 C, 1 pS    27 C, 1 fS    85 C, 1 fS
==================  ========  ========  ============  ============  ============  ============
x0                  gate      gate      not modelled  not modelled  not modelled  not modelled
x1                  drain     junction  -0.700        -0.700        -0.700        -0.700
x1                  drain     channel   -0.00100      -0.00100      -0.00100      -0.00100
x2                  drain     junction  -0.600        -0.600        -0.600        -0.600
x2                  drain     channel   0.00200       0.00200       0.00200       0.00200
x2                  source    junction  -0.500        -0.500        -0.500        -0.500
x2                  source    channel   -0.00200      -0.00200      -0.00200      -0.00200
sum of the devices                      -1.80         -1.80         -1.80         -1.80
CG dV(G)/dt                             -2.00         -2.00         -2.00         -2.00
==================  ========  ========  ============  ============  ============  ============
"""

HOLD_RST = """\
===========  =========  =========
Temperature  gmin 1 pS  gmin 1 fS
===========  =========  =========
27 C         2.50 %     0.160 %
85 C         4.45 %     1.67 %
===========  =========  =========
"""

ERRORS = {"t27": "2.5", "t85": "4.45", "t27_low": "0.16", "t85_low": "1.67"}


def test_report_tables(tmp_path, capsys):
    path = core_file(tmp_path)
    log = log_file(tmp_path, {1: -0.7, 2: -0.001, 3: -0.6, 4: 0.002, 5: -0.5, 6: -0.002},
                   lambda line: next((f"error_pct_{run} = {value}"
                                      for run, value in ERRORS.items()
                                      if line == f"error_pct_{run} = 2.5"), line))
    rst, hold = tmp_path / "leakage.rst", tmp_path / "leakage_hold.rst"
    code, _, _ = run(capsys, "report", path, log, "--blocks", *block_files(tmp_path),
                     "--rst", rst, "--hold-rst", hold)
    assert code == 0
    first = rst.read_text().splitlines()[0]
    assert first.startswith(".. Generated by make leakage (scripts/leakage.py report) from ")
    assert " at commit " in first
    assert rst.read_text().endswith("\n\n" + CURRENTS_RST)
    assert hold.read_text().endswith("\n\n" + HOLD_RST)
    assert hold.read_text().splitlines()[0] == first


@pytest.mark.parametrize("damage", ["missing log", "garbled line", "missing figure"])
def test_report_tables_fail_whole(tmp_path, capsys, damage):
    path = core_file(tmp_path)
    edits = {"missing log": lambda line: line,
             "garbled line": lambda line: line.replace("error_pct_t85_low = 2.5",
                                                       "error_pct_t85_low = 2.5%"),
             "missing figure": lambda line: "" if line.startswith("cg_pf_t27 ") else line}
    log = log_file(tmp_path, dict.fromkeys(range(1, 7), -0.1), edits[damage])
    if damage == "missing log":
        log.unlink()
    rst, hold = tmp_path / "leakage.rst", tmp_path / "leakage_hold.rst"
    rst.write_text("old table\n")
    code, _, err = run(capsys, "report", path, log, "--blocks", *block_files(tmp_path),
                       "--rst", rst, "--hold-rst", hold)
    assert code != 0 and err.strip()
    assert rst.read_text() == "old table\n"
    assert not hold.exists()
    assert not [item for item in tmp_path.iterdir() if item.name.startswith(".")]
