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
 VPD -- photodiode (20 pF) --+-- IN <-- keep-alive, about 1 uA or 6 nA by KEEP
                             |
 input_mirror:  M1C, M1 cascoded diode;  M2 -- M2C -- D2 --[write]--> X3
                                                      D2 --[read]---> OUT
 memory_cell:   VDD -- M3 (G) -- M3C -- X3 --[track]--> G,  X3 --[read]--> DUMP
                support pfet_01v8 on G, source, drain and well on VDD
 output_stage:  VDD -- M4 (G) -- M4C -- Y --[read]--> OUT --> next stage (0.9 V)
                                         Y --[write]--> DUMP (diode)
 cascode_bias:  IBIAS (50 nA) --> VCASN, VCASP, keep-alive (switched by KEEP_B)
 switch_drivers: inverters from TRACK, READ and KEEP
 phase_sequencer (rtl/): clk, rst_n, led_en --> track, read, led_on
```

## Results

The tables below are spec/table.md of the two configurations from one run of
`.ci/run` on a clean clone of commit 12cad34 (4 min 35 s on 8 cores). Both
signoff/memory_core.toml and signoff/ambient_memory.toml ended in SIGNOFF
PASS, with all four planted faults caught, and signoff/pending holds no open
item. The analog rows are simulated on the extracted blocks: the core, the
cascode bias and the switch drivers, each drawn, matched by LVS and extracted
by Magic with capacitance only. The sign-off tool labels these netlists
"layout" in the core's values.csv and "configured" in that of ambient_memory.
The model row compares the real-number model with the same extracted blocks,
the sequencer rows run the RTL around the model in Icarus, and the flow rows
time the sequencer routed by the stock OpenROAD flow on sky130hd.

<!-- results: begin -->
The core's own configuration:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer error, 10 uA, 100 us hold, extracted core | at most 2 | 0.43897 | % | ss iin=1e-05 thold=0.0001 | 0.091094 | 0.43897 | met |

The whole memory:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transfer error, 10 uA, 100 us hold, extracted core | at most 2 | 0.43897 | % | ss iin=1e-05 thold=0.0001 | 0.091094 | 0.43897 | met |
| Absolute error, 1 uA, 100 us hold, 85 C, extracted core | at most 40 | 3.9303 | nA | ff iin=1e-06 temp=85 thold=0.0001 | 0.22082 | 3.9303 | met |
| Transfer-error sigma, 10 uA, 100 us hold, mismatch | at most 1 | 0.65724 | % | tt iin=1e-05 thold=0.0001, sigma of 30 samples | 0.65724 | 0.65724 | met |
| Track settling to 0.5 %, 1 uA | at most 20 | 8.0002 | us | ss | 8.0002 | 8.0002 | met |
| Whole channel, 5 uA ambient and 1 uA pulse, output pulse error | at most 100 | 18.407 | nA | ss | 4.493 | 18.407 | met |
| Supply current, 10 uA input, one cycle | at most 60 | 20.087 | uA | tt iin=1e-05 thold=0.0001 | 20.087 | 20.087 | met |
| Whole channel, ambient pattern 1, 5, 2, 4 uA, 1 uA pulses, worst pulse error | at most 100 | 4.1971 | nA | tt | 4.1971 | 4.1971 | met |
| Model against transistors, transfer error at 10 uA, 100 us hold | at most 0.5 | 0.011865 | pp | sf | 0.00074296 | 0.011865 | met |
| Sequencer self-checking bench, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer reset test, unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer worst setup and hold slack, slow corner, 5 % derate | at least 0 | 0.5548 | ns | tt | 0.5548 | 0.5548 | met |
| Sequencer worst setup and hold slack, fast corner, 5 % derate | at least 0 | 0.0994 | ns | tt | 0.0994 | 0.0994 | met |
| Sequencer routed layout, DRC violations and unrouted nets | at most 0 | 0 |  | tt | 0 | 0 | met |
| Transfer error, 10 uA, 1 ms hold, 85 C, extracted core | at most 2 | 1.0724 | % | ff iin=1e-05 temp=85 thold=0.001 | 0.33335 | 1.0724 | met (stretch) |
| Static supply current, zero input | at most 100 | 88.168 | nA | tt | 88.168 | 88.168 | met (stretch) |
| Pulse after one cycle at 50 uA of ambient, error | at most 100 | 16.753 | nA | ss | 2.9888 | 16.753 | met |

<!-- results: end -->

## Use

The project needs `signoff`, the sign-off tool installed on this machine,
together with ngspice 45, Icarus Verilog, Magic, netgen, KLayout with its
Python module (`$PYTHON_EXE`), OpenROAD-flow-scripts under `$FLOW_HOME`
(with Yosys and OpenROAD) and the SKY130 kit under `$PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failed only on items listed in signoff/pending.

The main job runs the whole channel at the typical corner, with the
sequencer RTL in the loop and the drawn core extracted, and prints both
pulses and the worst pulse error:

    make channel

The tests (measurement tests, the sequencer's Icarus test, its
co-simulation run, and `signoff run` on signoff/memory_core.toml and
signoff/ambient_memory.toml, after the GDS of the drawn blocks is built
from layout/) run with:

    make test

The sequencer is taken through the stock OpenROAD flow of sky130hd, and
its routed result is timed at the slow and fast Liberty corners, with:

    make flow

The records that are too long for CI are make targets, each printing its
table. Each writes the tables that the datasheet includes as generated
reStructuredText, whose first comment names the target, the program, the
commit and whether the tree was clean:

| Target | Record | Generated table |
|---|---|---|
| `make cap-comparison` | support pfet pair against an equal cap_mim_m3_1 and against none, schematic | doc/records/cap_capacitance.rst, cap_area.rst, cap_comparison.rst |
| `make crossings` | each block's shortest bench at the crossings of the ranges | doc/records/crossings.rst |
| `make leakage` | each device's current into G and the 5 ms hold, extracted core, bias and drivers | doc/records/leakage.rst, leakage_hold.rst |
| `make headroom` | saturation margins and the X3 dump current in track, schematic | doc/records/headroom.rst |
| `make layout-png` | doc/memory_core_layout.png from the GDS | |
| `make noise` | noise estimate from .noise, sampled on G in track and at OUT in read, extracted blocks | doc/records/noise.rst |
| `make channel-plot` | doc/channel_waveform.png from a channel run at tt | |
| `make model-records` | the model bench at the five corners, then the model's transfer error against held current and hold time, tables and plots in doc/records/ | doc/records/model_parameters.rst |

The plots of `make model-records` and `make channel-plot` need matplotlib,
which CI does not install, because no check uses them.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top ambient_memory |
| layout/ | the klayout.db scripts of the drawn core, bias and drivers, their drawing primitives (shapes.py), and the make rules |
| rtl/ | phase_sequencer.sv and its make rules |
| flow/ | the sequencer's ORFS configuration, its SDC and the run script |
| benches/ | ngspice benches (hold, track, channel, pattern, overload, channel_dark, channel_darkstep, keepalive_change, static, headroom, noise, support_cap) and their includes |
| scripts/ | the model bench (model.py), the measurement program (measure.py), the record and plot programs with their make rules, the writers of the generated tables (results.py for the CI run, sim_records.py for the noise and headroom runs, record_tables.py shared by the rest) |
| signoff/ | both sign-off configurations, the copied limits (with those of the two macros, which no configuration includes yet) and the open items |
| model/ | the real-number model of the memory and its hold testbench |
| tests/ | tests of the measurement, record and results programs, the Icarus test, the co-simulation deck, planted faults (faults/) and the project's own small inputs (cases/) |
| doc/ | datasheet, design review results, design notes, the layout picture, the channel waveform and the generated model records (records/) |
