# Ambient-light cancellation current memory

An ambient canceller for the receive channel of an optical heart-rate (PPG)
sensor chip, in SKY130 with 1.8 V devices. During each LED-off window it
samples the photodiode's ambient current, holds it through the LED pulse and
subtracts it, so the next stage sees only the LED pulse. The core is a
current-transfer memory cell with a support MOS capacitor on the memory gate,
driven by a phase sequencer written in SystemVerilog. The datasheet is
doc/datasheet.rst.

## Block diagram

```
 VPD -- photodiode (20 pF) --+-- IN <-- keep-alive (cascode_bias)
                             |
 input_mirror:  M1C, M1 cascoded diode;  M2 -- M2C -- D2 --[write]--> X3
                                                      D2 --[read]---> OUT
 memory_cell:   VDD -- M3 (G) -- M3C -- X3 --[track]--> G,  X3 --[read]--> DUMP
                support pfet_01v8 on G, source, drain and well on VDD
 output_stage:  VDD -- M4 (G) -- M4C -- Y --[read]--> OUT --> next stage (0.9 V)
                                         Y --[write]--> DUMP (diode)
 cascode_bias:  IBIAS (50 nA) --> VCASN, VCASP
 switch_drivers: inverters from TRACK and READ
 phase_sequencer (rtl/): clk, rst_n, led_en --> track, read, led_on
```

## Results

The table below is spec/table.md of one run of `.ci/run` on a clean clone of
commit 176ee60, which ended in SIGNOFF OPEN. Every figure is from the schematic
with estimated wire loads, since the core is not drawn yet; the rows that the
specification sets on the extracted core are therefore met on the schematic
only. The rows not measured are listed, with their reasons, in
signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer error, 10 uA, 100 us hold, extracted core | at most 2 | 0.36989 | % | ss iin=1e-05 thold=0.0001 | 0.060933 | 0.36989 | met on the schematic |
| Absolute error, 1 uA, 100 us hold, 85 C, extracted core | at most 40 | 2.9315 | nA | ff iin=1e-06 temp=85 thold=0.0001 | 0.67032 | 2.9315 | met on the schematic |
| Transfer-error sigma, 10 uA, 100 us hold, mismatch | at most 1 | 0.50764 | % | tt iin=1e-05 thold=0.0001, sigma of 30 samples | 0.50764 | 0.50764 | met on the schematic |
| Track settling to 0.5 %, 1 uA | at most 20 | 8 | us | ss | 8 | 8 | met on the schematic |
| Whole channel, 5 uA ambient and 1 uA pulse, output pulse error | at most 100 | 12.873 | nA | ss | 2.3422 | 12.873 | met on the schematic |
| Supply current, 10 uA input, one cycle | at most 60 | 20.209 | uA | tt iin=1e-05 thold=0.0001 | 20.209 | 20.209 | met on the schematic |
| Whole channel, ambient pattern 1, 5, 2, 4 uA, 1 uA pulses, worst pulse error | at most 100 | 2.9371 | nA | tt | 2.9371 | 2.9371 | met on the schematic |
| Model against transistors, transfer error at 10 uA, 100 us hold | at most 0.5 |  | pp |  |  |  | not measured |
| Sequencer self-checking bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Sequencer reset test, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup and hold slack, slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst setup and hold slack, fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routed layout, DRC violations and unrouted nets | at most 0 |  |  |  |  |  | not measured |
| Transfer error, 10 uA, 1 ms hold, 85 C, extracted core | at most 2 | 1.014 | % | ff iin=1e-05 temp=85 thold=0.001 | 0.25947 | 1.014 | met on the schematic (stretch) |
| Static supply current, zero input | at most 100 | 206.78 | nA | tt | 206.78 | 206.78 | missed on the schematic (stretch) |

## Use

The project needs `signoff`, the sign-off tool installed on this machine,
together with ngspice 45, Icarus Verilog, Magic, netgen, KLayout with its
Python module (`$PYTHON_EXE`) and the SKY130 kit under `$PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in signoff/pending.

The main job runs the whole channel at the typical corner, with the
sequencer RTL in the loop and the drawn core extracted, and prints both
pulses and the worst pulse error:

    make channel

The tests (measurement tests, the sequencer's Icarus test, its
co-simulation run, and `signoff run` on signoff/memory_core.toml and
signoff/ambient_memory.toml, after the core's GDS is built from
layout/memory_core.py) run with:

    make test

The records that are too long for CI are make targets, each printing its
table:

| Target | Record |
|---|---|
| `make cap-comparison` | support pfet pair against an equal cap_mim_m3_1 and against none, schematic |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make leakage` | each device's current into G and the 5 ms hold, extracted core |
| `make headroom` | saturation margins and the X3 dump current in track, schematic |
| `make layout-png` | doc/memory_core_layout.png from the GDS |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top ambient_memory |
| layout/ | memory_core.py, the klayout.db script of the drawn core, and its make rules |
| rtl/ | phase_sequencer.sv and its make rules |
| benches/ | ngspice benches (hold, track, channel, pattern, overload, static, headroom, support_cap), measure.py, and the record scripts |
| signoff/ | both sign-off configurations, the copied limits and the open items |
| tests/ | measurement tests, the Icarus test, the co-simulation deck and planted faults |
| doc/ | datasheet, design review results, design notes and the layout picture |
