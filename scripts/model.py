#!/usr/bin/env python3
# ============================================================================
# model.py  Model parameters from transistors, and their agreement
# ============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from netlists import (WINDOW, NetlistError, classify, hold_circuit, hold_measures,
                      operating_point, parameter_lines, read_core, read_figures, run_ngspice,
                      scope_of, spice_number, statements, wiring_capacitance)

ROOT            = Path(__file__).resolve().parents[1]
PARAMETER_FILE  = "model_parameters.txt"
MODEL_SOURCE    = "model/memory_model.sv"
MODEL_TOP       = "memory_model_hold_tb"

# Transistor runs
# The two step runs bracket the 10 uA of the reference, so the reference
# is never one of the points that the parameters were fitted on.
STEP_CURRENTS   = (5e-6, 11e-6)
STEP_HOLD       = 10e-6
DRIFT_CURRENT   = 10e-6
DRIFT_HOLD      = 1e-3
REFERENCE       = (10e-6, 100e-6)

# Model parameters, in the order of the model's parameter list
PARAMETERS      = ("CG_F", "N_UT_V", "I_SPEC_A", "COPY_SHARE", "INJECTION_V", "LEAK_G_A")


class ModelError(NetlistError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
def write_deck(path, title, header, netlist, vdd, iin, thold, groups=None):
    scope = scope_of(netlist)
    deck = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        *hold_circuit(scope),
        ".control",
        "set num_threads=1",
        f"save i(VNEXT) v(xdut.track_s) v({scope.g})",
        *(operating_point(groups, scope) if groups else []),
        *hold_measures(scope=scope),
        ".endc",
        *parameter_lines({"vdd": vdd, "iin": iin, "thold": thold}),
        ".end",
    ]
    Path(path).write_text("\n".join(deck) + "\n")


# ----------------------------------------------------------------------------
# Fitting
# ----------------------------------------------------------------------------
def gm_over_id(current, n_ut, i_spec):
    return 2.0 / (n_ut * (1.0 + math.sqrt(1.0 + 4.0 * current / i_spec)))


def fit_ekv(points):
    # With two points the ratio of gm/Id fixes I_SPEC alone. It falls from
    # sqrt(I2/I1) in weak inversion towards 1 as I_SPEC grows.
    if len(points) != 2:
        raise ModelError(f"{len(points)} gm/Id points, the fit takes two")
    for current, ratio in points:
        if not (current > 0 and ratio > 0 and math.isfinite(current) and math.isfinite(ratio)):
            raise ModelError(f"gm/Id point ({current:g} A, {ratio:g} /V) is not positive")
    (low_current, low_ratio), (high_current, high_ratio) = sorted(points)
    if high_current <= low_current:
        raise ModelError("the two gm/Id points are at one current")
    wanted = low_ratio / high_ratio
    if not 1.0 < wanted < math.sqrt(high_current / low_current):
        raise ModelError(f"gm/Id ratio {wanted:.4g} between {low_current:g} and "
                         f"{high_current:g} A fits no EKV slope")

    def ratio(i_spec):
        return (1.0 + math.sqrt(1.0 + 4.0 * high_current / i_spec)) / \
               (1.0 + math.sqrt(1.0 + 4.0 * low_current / i_spec))

    low, high = math.log(low_current * 1e-6), math.log(high_current * 1e6)
    for _ in range(200):
        middle = (low + high) / 2
        if ratio(math.exp(middle)) > wanted:
            low = middle
        else:
            high = middle
    i_spec = math.exp((low + high) / 2)
    n_ut = 2.0 / (low_ratio * (1.0 + math.sqrt(1.0 + 4.0 * low_current / i_spec)))
    return n_ut, i_spec


def solve_step(points, n_ut, i_spec):
    # Each step share is COPY_SHARE + gm/Id(I) INJECTION_V: two lines in the
    # two unknowns, apart only as far as gm/Id differs between the currents.
    (first_current, first_share), (second_current, second_share) = points
    first_ratio = gm_over_id(first_current, n_ut, i_spec)
    second_ratio = gm_over_id(second_current, n_ut, i_spec)
    if abs(first_ratio - second_ratio) < 1e-6 * max(first_ratio, second_ratio):
        raise ModelError("gm/Id is the same at both step currents")
    injection = (first_share - second_share) / (first_ratio - second_ratio)
    copy = first_share - first_ratio * injection
    return copy, injection


def droop_share(current, n_ut, i_spec, rate, hold):
    # Mean over the window that ends the hold, as the model sees it
    return gm_over_id(current, n_ut, i_spec) * rate * (hold - WINDOW / 2)


def gate_capacitance(runs, wiring):
    # Mean cgg of the devices on G at the runs' track points, with wiring
    cg = sum(run["g_cgg"] for run in runs) / len(runs) + wiring
    if not cg > 0:
        raise ModelError(f"capacitance on G of {cg:g} F is not positive")
    return cg


def fit(step_runs, drift, wiring):
    points = [(run["m3_id"], run["m3_gm"] / run["m3_id"]) for run in step_runs]
    n_ut, i_spec = fit_ekv(points)
    rate = drift["g_rate"]
    shares = [(current, run["error_signed_pct"] / 100
               - droop_share(current, n_ut, i_spec, rate, STEP_HOLD))
              for current, run in zip(STEP_CURRENTS, step_runs)]
    copy, injection = solve_step(shares, n_ut, i_spec)
    cg = gate_capacitance(step_runs, wiring)
    return {"CG_F": cg, "N_UT_V": n_ut, "I_SPEC_A": i_spec, "COPY_SHARE": copy,
            "INJECTION_V": injection, "LEAK_G_A": cg * rate}


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------
def write_parameters(path, parameters, corner):
    lines = [f"# Parameters of model/memory_model.sv from the transistor runs of "
             f"scripts/model.py at corner {corner}"]
    lines += [f"{name:<12} = {parameters[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from None
    figures = read_figures(text, [name.lower() for name in PARAMETERS], path)
    return {name: figures[name.lower()] for name in PARAMETERS}


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------
def compile_model(folder, parameters, name="model", top=MODEL_TOP):
    # Each testbench of the model is model/<top>.sv and takes the parameters
    # of the model under the same names.
    overrides = [f"-P{top}.{key}={parameters[key]:.9e}" for key in PARAMETERS]
    binary = Path(folder) / f"{name}.vvp"
    sources = (ROOT / MODEL_SOURCE, ROOT / "model" / f"{top}.sv")
    result = subprocess.run(["iverilog", "-g2012", *overrides, "-s", top, "-o", str(binary),
                             *(str(source) for source in sources)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")
    return binary


def run_model(binary, iin, thold):
    result = subprocess.run(["vvp", "-n", str(binary), f"+iin={iin:.9e}", f"+thold={thold:.9e}"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise ModelError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    if not re.search(r"^memory_model_hold_tb: done$", result.stdout, re.MULTILINE):
        raise ModelError(f"the model run did not finish: {result.stdout.strip()[-200:]}")
    return read_figures(result.stdout, ["error_signed_pct"], "model run")["error_signed_pct"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def bench():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    corner, vdd = environment("SIGNOFF_CORNER"), spice_number(environment("SIGNOFF_VDD"))
    core = statements(read_core(netlist))
    groups = classify(core)
    wiring = wiring_capacitance(core)

    # Transistor runs
    hold_names = ["error_signed_pct", "g_rate", "g_start"]
    step_runs = []
    for current in STEP_CURRENTS:
        name = f"step_{current * 1e6:g}u"
        write_deck(folder / f"{name}.sp", f"model: step at {current * 1e6:g} uA, "
                   f"{STEP_HOLD * 1e6:g} us hold", header, netlist, vdd, current, STEP_HOLD, groups)
        step_runs.append(run_ngspice(folder, name, ["m3_gm", "m3_id", "g_cgg", *hold_names]))
    write_deck(folder / "drift.sp", f"model: drift of G at {DRIFT_CURRENT * 1e6:g} uA, "
               f"{DRIFT_HOLD * 1e3:g} ms hold", header, netlist, vdd, DRIFT_CURRENT, DRIFT_HOLD)
    drift = run_ngspice(folder, "drift", hold_names)
    write_deck(folder / "reference.sp", f"model: reference at {REFERENCE[0] * 1e6:g} uA, "
               f"{REFERENCE[1] * 1e6:g} us hold", header, netlist, vdd, *REFERENCE)
    reference = run_ngspice(folder, "reference", hold_names)

    # Parameters and the model run
    parameters = fit(step_runs, drift, wiring)
    write_parameters(folder / PARAMETER_FILE, parameters, corner)
    binary = compile_model(folder, read_parameters(folder / PARAMETER_FILE))
    model_error = run_model(binary, *REFERENCE)
    transistor_error = reference["error_signed_pct"]

    figures = []
    for current, run in zip(STEP_CURRENTS, step_runs):
        label = f"{current * 1e6:g}u"
        figures += [(f"transistor_m3_id_{label}_ua", run["m3_id"] * 1e6),
                    (f"transistor_gm_id_{label}_per_v", run["m3_gm"] / run["m3_id"]),
                    (f"transistor_cg_{label}_pf", (run["g_cgg"] + wiring) * 1e12),
                    (f"transistor_step_{label}_pct", run["error_signed_pct"])]
    figures += [
        ("transistor_m3_units", len(groups["m3"])),
        ("transistor_m4_units", len(groups["m4"])),
        ("transistor_wiring_cg_pf", wiring * 1e12),
        ("transistor_g_drift_mv_per_s", drift["g_rate"] * 1e3),
        ("transistor_error_signed_pct", transistor_error),
        ("model_cg_pf", parameters["CG_F"] * 1e12),
        ("model_n_ut_mv", parameters["N_UT_V"] * 1e3),
        ("model_i_spec_ua", parameters["I_SPEC_A"] * 1e6),
        ("model_copy_share_pct", parameters["COPY_SHARE"] * 100),
        ("model_injection_mv", parameters["INJECTION_V"] * 1e3),
        ("model_leak_g_pa", parameters["LEAK_G_A"] * 1e12),
        ("model_error_signed_pct", model_error),
        ("agreement_pp", abs(model_error - transistor_error)),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main():
    try:
        bench()
    except NetlistError as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
