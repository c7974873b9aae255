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
the pulse before it, so the channel recovers in one cycle. The bench is a
record, and no row judges it.

6 Long holds and leakage
========================

In hold, G loses charge through the junctions of the track switch and
its dummy, whose diffusions lie on G. The gates of M3, M4 and the
support capacitor lie on G too, but the kit models no gate current.
ngspice places gmin (1 pS by default, as in every sign-off run) across
each junction, so at 27 C the junction current that BSIM4 reports is
almost all gmin times the voltage of G. Each hold is therefore run twice,
once with the default gmin and once with gmin at 1 fS, which leaves the
diode current of the model.

``make leakage`` runs the hold bench at 10 uA with a 5 ms hold at tt,
27 C and 85 C, on the netlist that ``signoff extract
signoff/memory_core.toml memory_core`` writes for the layout merged at
commit 12a9cec. It averages each device's current into G over the hold.
These long holds are records, and no row judges them. The following
table gives the currents in pA, with the extracted device names in
parentheses. Currents out of G are negative.

==============================  ================  ==========  ==========  ==========  ==========
Device                          Terminal          27 C, 1 pS  85 C, 1 pS  27 C, 1 fS  85 C, 1 fS
==============================  ================  ==========  ==========  ==========  ==========
Track switch (x12)              drain, junction   -0.681      -0.951      -0.0011     -0.181
Track switch (x12)              drain, channel    <0.001      <0.001      <0.001      <0.001
Dummy, shared diffusion (x35)   drain, junction   -0.682      -1.043      -0.0013     -0.272
Dummy, own diffusion (x35)      source, junction  -0.683      -1.795      -0.0030     -1.024
Dummy (x35)                     drain, channel    <0.001      -0.015      <0.001      -0.014
Dummy (x35)                     source, channel   <0.001      0.015       <0.001      0.014
M3, M4, support capacitor       gate              not         not         not         not
                                                  modelled    modelled    modelled    modelled
Sum of the devices                                -2.05       -3.79       -0.0054     -1.48
7 pF times dV(G)/dt                               -2.51       -4.90       0.046       -1.87
==============================  ================  ==========  ==========  ==========  ==========

The following table gives the transfer error after the 5 ms hold at
10 uA from the same run. ``signoff sim signoff/memory_core.toml hold
--corner tt --at thold=5e-3 --at iin=10e-6 --at temp=27,85 --samples 0``
gives the same 2.63 % and 4.66 % on the same extracted netlist.

===========  ==========  ==========
Temperature  gmin 1 pS   gmin 1 fS
===========  ==========  ==========
27 C         2.63 %      0.006 %
85 C         4.66 %      1.88 %
===========  ==========  ==========

The shared diffusion still leaves three junctions on G, each with its
own gmin, so with the default gmin the drift at 27 C is set by gmin and
not by the layout. At 85 C the dummy's own diffusion (0.42 um2 with
4.18 um of perimeter) carries 1.02 pA of the 1.48 pA that the model's
diodes draw. The device currents balance the drift of G for a CG of 5.4
to 5.7 pF, so the 7 pF that the hold bench takes for g_leak_pa reads the
leakage about 25 % high. At 27 C with gmin at 1 fS, G rises by 33 uV
over the hold, a drift that the 5 fA of the junctions does not set, and
no CG follows from it.

7 Changes from the published cell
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

8 Open items
============

The drawn core, the real-number model, the sequencer's flow and its
self-checking bench around the model, the comparison of the support
capacitor with a MIM capacitor, and three of the four planted faults are
not built yet. The project's list of open items holds each of them.
