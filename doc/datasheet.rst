=====================================================
Ambient-light cancellation current memory: datasheet
=====================================================

1 Description
=============

The ambient memory samples a photodiode's ambient current while the LED
of a PPG sensor is off, holds it through the LED pulse and subtracts it,
so that the next stage receives only the LED pulse. It is a
current-transfer memory cell with a support MOS capacitor, built from
SKY130 1.8 V devices, with a phase sequencer in SystemVerilog.

The photodiode current always flows into the cascoded NMOS diode M1. In
track, M2 copies it into the PMOS memory transistor M3, which is
diode-connected through the track switch, and the memory gate G settles
at the Vsg of the ambient current. The track switch then opens and the
LED is lit. In read, M2 is steered to OUT, where it sinks a copy of the
whole photocurrent, while M4 sources the held ambient copy into the same
node. M3 and M4 conduct in every phase, each into the DUMP diode when it
is not in use, so their drains never move and the floating gate loses no
charge to a device in triode.

The following sketch shows the signal path.

::

   VPD -- photodiode (20 pF) --+-- IN <-- keep-alive (12 nA)
                               |
   input_mirror:  M1C, M1 as a cascoded diode on IN
                  M2 -- M2C -- D2 --[write]--> X3
                               D2 --[read]---> OUT
   memory_cell:   VDD -- M3 (G) -- M3C -- X3 --[track]--> G
                                          X3 --[read]---> DUMP
                  support pfet_01v8: gate on G, source, drain, well on VDD
   output_stage:  VDD -- M4 (G) -- M4C -- Y --[read]---> OUT --> next stage
                                          Y --[write]--> DUMP
   cascode_bias:  IBIAS --> VCASN, VCASP, keep-alive
   switch_drivers: inverters from TRACK and READ

2 Ports
=======

The analog top cell ``ambient_memory`` has the following ports. Currents
into OUT are counted positive as the next stage delivers them.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
VDD, VSS   supply     1.62 to 1.98 V, ground
IN         input      photodiode anode, 0 to 11 uA into the pin
OUT        output     to the next stage input near 0.9 V, open outside read
IBIAS      input      50 nA reference current into the pin
TRACK      input      track phase, 1.8 V logic, active high
READ       input      read phase, 1.8 V logic, active high
=========  =========  ==========================================================

The sequencer ``phase_sequencer`` has the following ports.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
clk        input      1 MHz, one tick a microsecond
rst_n      input      asynchronous assert, synchronous release
led_en     input      LED request, synchronised by two flip-flops
track      output     track phase (high after reset)
read       output     read phase, never high together with track
led_on     output     LED driver enable, the registered enable AND led_en
=========  =========  ==========================================================

3 Operation
===========

The sequencer runs one state machine (TRACK, HOLD, READ, TAIL, GUARD),
whose ticks count from the synchronised edges of led_en as the following
table gives.

====  =================================  =================================
Tick  After led_en rises                 After led_en falls
====  =================================  =================================
0     track falls (the sampling edge)    led_on falls
1     read rises
2     led_on rises                       read falls
3                                        track rises
====  =================================  =================================

A rise of led_en is deferred until track has been high for 25 ticks, so
the least LED-off time is 25 us at 1 MHz. led_on is forced low after 1000
ticks of LED on-time. That limit needs a running clock. With the clock
stopped, led_on still falls with led_en because of the AND gate.

The hold time of every figure is counted from the sampling edge, where
the track switch drive crosses VDD/2.

4 Electrical characteristics
============================

The following table gives the figures of the first cut. They come from
``signoff sim signoff/ambient_memory.toml`` runs of the benches named, on
the schematic with estimated wire loads. The core is not drawn yet, so no
figure is extracted.

==============================  ===========================  ==========  ==========  ==========
Figure                          Condition                    Worst       Limit       Bench
==============================  ===========================  ==========  ==========  ==========
Transfer error                  10 uA, 100 us, five corners  0.37 %      2 %         hold
Absolute error                  1 uA, 100 us, 85 C, ss, ff   2.9 nA      40 nA       hold
Transfer-error sigma            10 uA, tt, 30 seeds          0.51 %      1.0 %       hold
Track settling to 0.5 %         1 uA, ss                     8 us        20 us       track
Channel pulse error             5 uA + 1 uA, five corners    12.9 nA     100 nA      channel
Pattern pulse error             1, 5, 2, 4 uA, tt            2.9 nA      100 nA      pattern
Supply current                  10 uA, tt                    20.2 uA     60 uA       hold
Transfer error (stretch)        10 uA, 1 ms, 85 C            1.01 %      2 %         hold
Static current (stretch)        zero input, tt               207 nA      100 nA      static
==============================  ===========================  ==========  ==========  ==========

The static current misses its stretch limit. The VCASP stack draws 50 nA,
and the keep-alive source and its copies in M3 and M4 about 14 nA each.

ngspice has no periodic noise analysis. The channel benches add a
seeded 1 nA rms photocurrent sequence sized from 2qI, which is an
estimate and not a noise figure of the circuit.

5 Input range and overload
==========================

The input range is 0 to 11 uA into IN, ambient and LED pulse together.
An ambient above the range spoils the pulse of its own cycle only,
because the memory samples afresh in every LED-off window. In the
overloaded cycle the held copy falls short of the ambient, and the
remainder reaches OUT with the pulse.

The overload bench lights three 1 uA LED pulses over 5, 50 and 5 uA of
ambient. The ambient steps with 1 us edges once read has fallen, as in
the pattern bench. The following table gives the error of each pulse
(reference_error_na, overload_error_na and recovery_error_na) from
``signoff sim signoff/ambient_memory.toml overload`` at each corner, on
the schematic with estimated wire loads.

======  ===============  ================  ===================
Corner  Before, 5 uA     Overload, 50 uA   First after, 5 uA
======  ===============  ================  ===================
tt      2.7 nA           910 nA            2.9 nA
ss      12.4 nA          2518 nA           12.6 nA
ff      5.6 nA           196 nA            5.4 nA
sf      7.6 nA           4313 nA           7.8 nA
fs      2.2 nA           815 nA            2.4 nA
======  ===============  ================  ===================

At every corner the first pulse after the overload is within 0.3 nA of
the pulse before it, so the channel recovers in one cycle.

6 Changes from the published cell
=================================

The published cell is described in "Current Memory Circuit of Current
Transfer Structure using a Support MOS Capacitor" (title in
translation), Journal of the Korea Institute of Electronic Communication
Sciences, vol. 15, no. 3, 2020, p. 487. In its 3.3 V, 0.35 um cell the
support capacitor cut the transfer error after 5 ms from 26.26 % to
4.88 %. The port to 1.8 V changed the following, for the reasons given.

====================  ===========================  ===========================================
Item                  Published cell               This design, and why
====================  ===========================  ===========================================
Supply, process       3.3 V, 0.35 um               1.62 to 1.98 V, SKY130 1.8 V devices
Memory transistor     M3/M4 mirror, 0.35 um        four repeated 28/4 pfet_01v8 units near
                                                   Vov = 0.1 V: pfet_01v8 has |Vth| up to
                                                   1.14 V, so G sits near 0.4 V at ss, -20 C
                                                   and every device under G needs headroom
Cascodes              none                         M1C, M2C on VCASN and lvt M3C, M4C on VCASP,
                                                   so M1 and M2, and M3 and M4, sit at equal
                                                   Vds in both phases
Phases                track, hold, output          M3 and M4 conduct in every phase, into DUMP
                                                   when not in use, so that no drain steps
                                                   kick G and the track switch leaks little
                                                   when hot
Support capacitor     MOS capacitor, 200 um wide   pfet_01v8 of M3's length with source, drain
                                                   and well on VDD, biased at M3's own Vsg so
                                                   that it stays inverted
Injected charge       not compensated              1/0.15 track switch with a half-size dummy
                                                   on G, driven by the complement
Signal switches       single devices               lvt transmission gates for write and read,
                                                   lvt NMOS dump switches, since regular
                                                   devices at 0.9 V and 1.62 V sit in the
                                                   dead zone
Input                 current source               photodiode with 20 pF, and a 12 nA
                                                   keep-alive current so that IN does not
                                                   collapse in darkness
====================  ===========================  ===========================================

7 Open items
============

The drawn core, the real-number model, the sequencer's flow and its
self-checking bench around the model, the comparison of the support
capacitor with a MIM capacitor, and three of the four planted faults are
not built yet. The project's list of open items holds each of them.
