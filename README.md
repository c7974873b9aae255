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

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off tool installed on this machine,
together with ngspice 45, Icarus Verilog and the SKY130 kit under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed only on items listed in
signoff/pending.

The main job runs the whole channel at the typical corner, with the
sequencer RTL in the loop, and prints both pulses and the worst pulse error:

    make channel

The tests (measurement tests, the sequencer's Icarus test, its
co-simulation run, and `signoff run` on signoff/ambient_memory.toml) run
with:

    make test

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top ambient_memory |
| rtl/ | phase_sequencer.sv and its make rules |
| benches/ | ngspice benches (hold, track, channel, pattern, static, headroom) and measure.py |
| signoff/ | the sign-off configuration, the copied limits and the open items |
| tests/ | measurement tests, the Icarus test, the co-simulation deck and planted faults |
| doc/ | datasheet, design review results and design notes |
