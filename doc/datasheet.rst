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

   VPD -- photodiode (20 pF) --+-- IN <-- keep-alive (38 nA)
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

The following table gives the worst figure of each row over its corners
from the CI run of commit 078f7f9 (``signoff run
signoff/ambient_memory.toml``). Every figure is simulated on the
extracted blocks: the core, the cascode bias and the switch drivers, each
drawn and extracted by Magic with capacitance only.

==============================  ===========================  ==========  ==========  ==========
Figure                          Condition                    Worst       Limit       Bench
==============================  ===========================  ==========  ==========  ==========
Transfer error                  10 uA, 100 us, five corners  0.47 %      2 %         hold
Absolute error                  1 uA, 100 us, 85 C, ss, ff   4.0 nA      40 nA       hold
Transfer-error sigma            10 uA, tt, 30 seeds          0.48 %      1.0 %       hold
Track settling to 0.5 %         1 uA, ss                     8 us        20 us       track
Channel pulse error             5 uA + 1 uA, five corners    19.6 nA     100 nA      channel
Pattern pulse error             1, 5, 2, 4 uA, tt            5.2 nA      100 nA      pattern
Supply current                  10 uA, tt                    20.2 uA     60 uA       hold
Pulse error after overload      50 uA, then 5 uA             19.0 nA     100 nA      overload
Transfer error (stretch)        10 uA, 1 ms, 85 C            1.07 %      2 %         hold
Static current (stretch)        zero input, tt               227 nA      100 nA      static
==============================  ===========================  ==========  ==========  ==========

The static current misses its stretch limit. The VCASN and VCASP stacks
draw about 55 nA each, and the keep-alive source and its copies in M3 and
M4 about 38 nA each (design notes, note 11).

The track bench also steps from a held 10 uA to 11 uA, where the loop
is least damped. The overshoot of that step is 4.4e-6 % at ss in the
same CI run and 0.0036 % at ff in ``signoff sim`` of the track bench at
commit 078f7f9. No row judges it.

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
(reference_error_na, overload_error_na and recovery_error_na) from the CI
run of commit 078f7f9, on the extracted blocks.

======  ===============  ================  ===================
Corner  Before, 5 uA     Overload, 50 uA   First after, 5 uA
======  ===============  ================  ===================
tt      3.0 nA           926 nA            4.6 nA
ss      17.4 nA          2533 nA           19.0 nA
ff      9.8 nA           202 nA            8.2 nA
sf      8.1 nA           4314 nA           9.7 nA
fs      2.8 nA           833 nA            4.4 nA
======  ===============  ================  ===================

At every corner the first pulse after the overload is within 1.7 nA of
the pulse before it, so the channel recovers in one cycle. The project's
own row overload_recovery holds that pulse to the 100 nA of the channel
row at every corner. The overloaded pulse itself is not specified.

6 Support capacitor
===================

The support capacitor on G is a pair of pfet_01v8 devices of 30/4 (XCS1,
XCS2), with source, drain and well on VDD. It was compared in the hold
bench with a sky130_fd_pr__cap_mim_m3_1 of equal capacitance in its
place, and with no support capacitor. Every figure in this section comes
from ``make cap-comparison`` at commit d945797, on the schematic, through
the generated configurations ambient_memory-support_designed,
ambient_memory-support_mim and ambient_memory-support_none.

The equal value is the pair's gate capacitance in track at tt and 10 uA,
read as cgg of XCS1 and XCS2 from device probes at the operating point of
the support_cap bench (the hold bench's fixture with the track phase
held). It is 1380 fF at Vsg = 1.12 V. The AC gate current of a replica
device biased at the same Vsg gives 694.5 fF a device, within 1 % of the
probe. The following table gives the capacitance on G at the three
conditions of the comparison. The MIM column follows the kit's capacitor
corner, which is low at ff.

=========  =====  =======  ========  =======  =======  =======
Condition  Input  Vsg      Pair (a)  M3       M4       MIM (b)
=========  =====  =======  ========  =======  =======  =======
tt, 27 C   1 uA   980 mV   1030 fF   1539 fF  1538 fF  1380 fF
tt, 27 C   10 uA  1118 mV  1380 fF   2014 fF  2013 fF  1380 fF
tt, 85 C   1 uA   868 mV   964 fF    1452 fF  1452 fF  1380 fF
tt, 85 C   10 uA  1026 mV  1312 fF   1924 fF  1923 fF  1380 fF
ff, 85 C   1 uA   858 mV   963 fF    1451 fF  1450 fF  1220 fF
ff, 85 C   10 uA  1016 mV  1311 fF   1917 fF  1916 fF  1220 fF
=========  =====  =======  ========  =======  =======  =======

The MIM is one device of w = l = 26.12 um. The kit's model gives it
2.0 fF/um2 of plate, with 0.15 um added to w and l for the edge, so it
has 1380 fF at nominal. That model has no separate perimeter term (the
0.19 fF/um of the kit's linear R and C file would add 1.5 %). The MIM is
placed between G and VDD, because the held quantity is the Vsg of M3 and
M4, whose sources are on VDD. Referred to VSS, the MIM would pass about a
quarter of any VDD step into Vsg. The top plate (c0, capm) is on G and
the bottom plate (c1, met3) on VDD, so the bottom plate's own
capacitance to the substrate loads the supply and not G.

The options take the following area.

======  ===============================  ===========================================
Option  Support capacitor                Area
======  ===============================  ===========================================
(a)     two pfet_01v8, 30/4              240 um2 of gate, about 300 um2 drawn
(b)     one cap_mim_m3_1, 26.12/26.12    682 um2 of plate on met3 under met4
(c)     none                             0
======  ===============================  ===========================================

The drawn estimate of (a) counts the diffusion with its 0.29 um source
and drain and a 0.18 um n-well enclosure, without taps. The MIM of (b)
can be placed over M3, M4 or other devices, as long as its edges do not
straddle diffusion, poly, li, met1 or an n-well edge.

The following table gives the signed transfer error (error_signed_pct,
whose magnitude is hold.error_pct) and the leakage into G as the bench
reports it (g_leak_pa), at 10 uA.

=========  ======  =========  =========  =========  ========  ========  ========
Condition  Hold    Error (a)  Error (b)  Error (c)  Leak (a)  Leak (b)  Leak (c)
=========  ======  =========  =========  =========  ========  ========  ========
tt, 27 C   100 us  +0.076 %   +0.076 %   +0.074 %   -2.44 pA  -2.44 pA  -3.26 pA
tt, 27 C   1 ms    -0.404 %   -0.405 %   -0.570 %   -2.60 pA  -2.61 pA  -3.48 pA
tt, 27 C   5 ms    -2.556 %   -2.562 %   -3.460 %   -2.60 pA  -2.61 pA  -3.48 pA
tt, 85 C   100 us  -0.007 %   -0.007 %   -0.025 %   -4.49 pA  -4.44 pA  -6.01 pA
tt, 85 C   1 ms    -0.761 %   -0.752 %   -1.033 %   -4.65 pA  -4.60 pA  -6.22 pA
tt, 85 C   5 ms    -4.151 %   -4.106 %   -5.588 %   -4.64 pA  -4.59 pA  -6.20 pA
ff, 85 C   100 us  -0.124 %   -0.126 %   -0.159 %   -5.40 pA  -5.50 pA  -7.24 pA
ff, 85 C   1 ms    -1.009 %   -1.029 %   -1.346 %   -5.45 pA  -5.56 pA  -7.29 pA
ff, 85 C   5 ms    -5.004 %   -5.107 %   -6.726 %   -5.43 pA  -5.54 pA  -7.26 pA
=========  ======  =========  =========  =========  ========  ========  ========

The bench converts the drift of G into g_leak_pa with CG = 7 pF. The
probes give about 5.4 pF on G with a support capacitor and 4.0 pF
without, so the true leakage is the same in all three options, about
2.0 pA at tt, 27 C, 3.4 pA at tt, 85 C and 4.0 pA at ff, 85 C.

The pair and the MIM hold within 0.11 percentage points of each other
everywhere, as their capacitances are within 8 % of each other. At tt,
85 C the MIM holds slightly better (4.11 % against 4.15 % after 5 ms),
because the pair's capacitance falls to 1312 fF as Vsg falls when hot.
At ff, 85 C the pair holds better (5.00 % against 5.11 %), because the
MIM is at the kit's low capacitance there. The pair sits at M3's own
Vsg, so its capacitance rises with the stored current, from 1030 fF at 1
uA to 1380 fF at 10 uA at tt.

Over no support capacitor, the pair cuts the error after 5 ms from
3.46 % to 2.56 % at tt, 27 C and from 6.73 % to 5.00 % at ff, 85 C. The
factor of 1.34 to 1.35 is the ratio of the capacitance on G with and
without it. The published cell gained a factor of 5.4 (26.26 % to
4.88 % after 5 ms, section 9). The gain is smaller here because M3 and
M4, four 28/4 units each for matching, already hold 4.0 pF on G.

At the binding 100 us hold every option is within 0.2 %, and at the 1 ms
stretch hold every option meets 2 % (1.35 % without support at ff, 85
C). The sequencer ends the read phase after about 1000 ticks, so with
the 1 MHz clock a hold never reaches 5 ms. The pair is kept, because it
gives the MIM's hold in 240 um2 of gate against 682 um2 of plate.

7 Long holds and leakage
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
signoff/memory_core.toml memory_core`` writes at commit d945797, with
the bias and drivers from their schematics, which were not drawn then. It
averages each device's current into G over the hold. These long holds
are records, and no row judges them. The following table gives the
currents in pA, with the extracted device names in parentheses. Currents
out of G are negative.

==============================  ================  ==========  ==========  ==========  ==========
Device                          Terminal          27 C, 1 pS  85 C, 1 pS  27 C, 1 fS  85 C, 1 fS
==============================  ================  ==========  ==========  ==========  ==========
Track switch (x7)               drain, junction   -0.681      -0.952      -0.0011     -0.181
Track switch (x7)               drain, channel    <0.001      <0.001      <0.001      <0.001
Dummy, shared diffusion (x33)   drain, junction   -0.682      -1.043      -0.0013     -0.272
Dummy, own diffusion (x33)      source, junction  -0.683      -1.796      -0.0030     -1.024
Dummy (x33)                     drain, channel    <0.001      -0.015      <0.001      -0.015
Dummy (x33)                     source, channel   <0.001      0.015       <0.001      0.015
M3, M4, support capacitor       gate              not         not         not         not
                                                  modelled    modelled    modelled    modelled
Sum of the devices                                -2.05       -3.79       -0.0054     -1.48
7 pF times dV(G)/dt                               -2.56       -4.96       0.004       -1.93
==============================  ================  ==========  ==========  ==========  ==========

The following table gives the transfer error after the 5 ms hold at
10 uA from the same run.

===========  ==========  ==========
Temperature  gmin 1 pS   gmin 1 fS
===========  ==========  ==========
27 C         2.47 %      0.16 %
85 C         4.45 %      1.67 %
===========  ==========  ==========

G touches two drawn n+ diffusions, the one that the switch and its dummy
share (0.29 um2) and the dummy's own (0.13 um2). Magic extracts the shared
one as a drain of each device and gives the dummy's source the whole
junction of G again, so the netlist carries 0.71 um2 on three terminals,
each with its own gmin. The simulated droop is therefore larger than the
drawn junctions give, on the safe side. At 85 C with gmin at 1 fS the
dummy's own terminal carries 1.02 pA of the 1.48 pA that the diodes
draw. The device currents balance the drift of G for a CG of 5.3 to 5.6
pF, so the 7 pF that the hold bench takes for g_leak_pa reads the
leakage about 25 % high.

8 Layout
========

The core (memory_core: input_mirror, memory_cell and output_stage) is
drawn as one leaf cell by layout/memory_core.py. The cascode bias and the
switch drivers are drawn as leaf cells of their own, by
layout/cascode_bias.py and layout/switch_drivers.py, to be placed beside
the core. ``make gds`` writes the three cells to build/gds/. The
following table gives each cell from the CI run of commit 078f7f9
(``signoff run signoff/memory_core.toml``), which finds no DRC violation
in the kit's KLayout deck or in Magic's full rules. Parasitics are
extracted as capacitance only.

==============  ===============  ==========  ========================  ==============
Cell            Size             Area        LVS                       Wiring
==============  ===============  ==========  ========================  ==============
memory_core     65.6 x 80.9 um   5306 um2    34 devices, 10 ports      450 fF
cascode_bias    48.1 x 16.2 um   780 um2     11 devices, 6 ports       70 fF
switch_drivers  5.8 x 4.2 um     24 um2      8 devices, 8 ports        5.5 fF
==============  ===============  ==========  ========================  ==============

The core also holds 6 shorted dummies, which LVS drops. In cascode_bias
the VCASN stack and its mirror, the VCASP sink, lie side by side in the
same orientation, with a row of VSS taps between them to keep IBIAS off
VCASN. XRF is one straight strip of high-resistance poly. The drawn core
is shown below.

.. image:: memory_core_layout.png
   :width: 60 %

The figure is made from the GDS by ``make layout-png``. The following
table gives the arrangement of the core.

================  ==================================================================
Group             Arrangement
================  ==================================================================
M3, M4            eight 28/4 units in one row, A B B A B A A B with one shorted
                  dummy at each end, in one n-well at VDD
Support pair      XCS1 and XCS2 (30/4) at the two ends of the same row
M3C, M4C          lengthwise under the row, mirrored about its axis
G                 one 2.2 um strap on the axis, down to the track switch
Track switch      the switch and its half-size dummy share their G-side
                  diffusion, so G touches two n+ diffusions
M1, M2            four 20/1 units A B B A with end dummies, M1C and M2C above
                  them in the same order
Switches, DUMP    at the lower right, away from G, with READ and READ_B on
                  met3 outside the mirror rows
================  ==================================================================

9 Changes from the published cell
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
                                                   Vov = 0.1 V: pfet_01v8 has a threshold up to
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
Input                 current source               photodiode with 20 pF, and a 38 nA
                                                   keep-alive current so that IN does not
                                                   collapse in darkness
====================  ===========================  ===========================================

10 Open items
=============

The real-number model, the sequencer's flow and its self-checking bench
around the model, the circuit fault that must move a figure of the
model, the logic fault and the plots of the main curves are not built
yet. The static current stretch row is missed. The project's list of
open items holds each of them.
