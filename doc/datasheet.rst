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
charge to a device in triode. A keep-alive current from the bias block
flows into IN beside the photocurrent, so that M1 stays fast in
darkness. The logic input KEEP selects about 1 uA or 6 nA of it (section
3), and the memory takes it up with the ambient.

The following sketch shows the signal path.

::

   VPD -- photodiode (20 pF) --+-- IN <-- keep-alive (about 1 uA or 6 nA)
                               |
   input_mirror:  M1C, M1 as a cascoded diode on IN
                  M2 -- M2C -- D2 --[write]--> X3
                               D2 --[read]---> OUT
   memory_cell:   VDD -- M3 (G) -- M3C -- X3 --[track]--> G
                                          X3 --[read]---> DUMP
                  support pfet_01v8: gate on G, source, drain, well on VDD
   output_stage:  VDD -- M4 (G) -- M4C -- Y --[read]---> OUT --> next stage
                                          Y --[write]--> DUMP
   cascode_bias:  IBIAS --> VCASN, VCASP, keep-alive (KEEP_B)
   switch_drivers: inverters from TRACK, READ and KEEP

Each device of the sketch is built from repeated units, each its own
instance with its own mismatch draw, named X<device>_<n> (XM3_1 to
XM3_4 for M3). A cascode takes the name of its device with C (M3C, with
units XM3C_<n>). The following table gives the devices of the signal
path.

===============  =============================  =================================
Device           Units                          Type
===============  =============================  =================================
M1, M2           four 20/2 each                 nfet_01v8
M1C, M2C         two 20/0.5 each                nfet_01v8
M3, M4           four 49/7 each                 pfet_01v8
M3C, M4C         one 20/0.5 each                pfet_01v8_lvt
Support (XCS)    two 17/7                       pfet_01v8
Track switch     1/0.15 and a 0.5/0.15 dummy    nfet_01v8
Write, read      2/0.15 and 4/0.35              nfet_01v8_lvt and pfet_01v8_lvt
Dumps, DUMP      2/0.15 and four 20/0.35        nfet_01v8_lvt
Keep-alive       XKH 1/3, XKS 1/1, XPK 4/8      pfet_01v8_lvt, pfet_01v8
===============  =============================  =================================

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
KEEP       input      keep-alive setting, 1.8 V logic: high about 1 uA, low 6 nA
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
led_on     output     LED driver enable, low from any fall of led_en to the next sample
=========  =========  ==========================================================

3 Operation and timing
======================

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
ticks of LED on-time. That limit needs a running clock.

led_on is the registered enable AND an armed flag AND the led_en pin. A
fall of led_en turns the LED off at once, with or without a clock, and
clears the armed flag asynchronously, so the LED stays dark until the
next sample even when led_en returns before the synchroniser has seen
it. The clear also reaches the state machine through a two-flop
synchroniser of its own, which ends the read phase after a low too short
for the led_en synchroniser. The armed flag is set again only in track.
A low of led_en must last at least the minimum clear pulse of a sky130hd
flip-flop, a fraction of a nanosecond.

The hold time of every figure is counted from the sampling edge, where
the track switch drive crosses VDD/2.

The keep-alive setting is chosen by the level of KEEP. High is the
default and serves darkness, the usual state of a PPG sensor under skin
contact. M1 then carries about 1 uA with no photocurrent, so the input
node's time constant, CPD n UT over the current, stays under a
microsecond, and a pulse's charge reaches OUT within the read window
whatever the ambient. Low leaves the 6 nA of the first design, for use
under an ambient of about 1 uA or more, where the photocurrent keeps the
input fast by itself and the supply is about 4 uA lower. The static
current of section 4 is given in the low setting. Every other figure of
this datasheet is taken in the high setting.

The keep-alive source XKH (pfet_01v8_lvt, 1/3) is mirrored from the
VCASP diode in strong inversion, and its supply side is switched by XKS,
so its gate stays on VCASP in both settings and a change of setting
moves VCASP by about 5 mV only. In the low setting the switched branch
carries a few picoamperes. The source gives 0.75 uA at sf, 1.30 uA at
ss, 1.48 uA at tt, 1.53 uA at fs and 1.58 uA at ff (operating points of
the schematic at zero photocurrent, design notes). The keep-alive flows
in M1 to M4 with the photocurrent, so it is sampled and subtracted with
the ambient, and the range of IN (0 to 11 uA) is photocurrent on top of
it. KEEP should be changed while the LED is off, after read has fallen.
The next sample then takes up the new keep-alive, and the first pulse
after the change is held to the channel row's limit (row
keepalive_change, section 4).

The sequencer's self-checking bench (tests/rtl/phase_sequencer_tb.sv)
drives the real-number model of section 5 with a 1 uA LED pulse over an
ambient that steps through 1, 5, 2, 4, 11 and 0.1 uA. It checks that
track and read never overlap, that every sample follows 25 ticks of
track, that led_on falls with led_en with the clock stopped, that a low
of led_en for 1, 2 or 3 ticks (or less than a tick) inside an LED window
ends the pulse, that the model's output in every full LED window is
within 100 nA of the 1 uA pulse, and that no output is unknown after a
reset at power-up, in an LED window and in track. In the CI run of
commit b87f36c it passes 702 checks over 88 full LED windows, with no
failure and no unknown output.

The sequencer is taken through the stock OpenROAD flow of sky130hd
(``make flow``, flow/). Its SDC times clk at 10 MHz, bounds led_en to
led_on at 5 ns pin to pin, bounds each asynchronous input to one period
before the first synchroniser stage, and derates cell and net delays by
5 % (0.95 early, 1.05 late). The routed result is timed one Liberty
corner at a time with the flow's extracted parasitics. Its worst slack
and its violations are rows of section 4. At both corners the worst
slack is a hold slack. The worst setup slack is 3.39 ns at the slow
corner and 4.28 ns at the fast one, from the flow's timing logs of the
CI run of commit b87f36c. The kit's Liberty corners are not the
project's ss and ff corners of supply and temperature, and the
parasitics are the flow's single nominal extraction.

4 Electrical characteristics
============================

The figures of this section come from the CI run whose commit the
included table names (``signoff run`` on signoff/memory_core.toml and
signoff/ambient_memory.toml on a clean clone). The analog rows are
simulated on the extracted blocks, which are the core, the cascode bias
and the switch drivers, each drawn and extracted by Magic with
capacitance only. The sign-off tool labels these netlists "configured"
in the values file of ambient_memory. The following table gives what
each row is simulated on and by which bench.

==============================  ===========================  ==================  ================
Row                             Condition                    Source              Bench
==============================  ===========================  ==================  ================
transfer_error                  10 uA, 100 us, five corners  extracted           hold
absolute_error                  1 uA, 100 us, 85 C, ss, ff   extracted           hold
transfer_sigma                  10 uA, tt, 30 seeds          extracted           hold
track_settling                  1 uA, ss                     extracted           track
channel_output                  5 uA + 1 uA, five corners    extracted, RTL      channel
channel_pattern                 1, 5, 2, 4 uA, tt            extracted, RTL      pattern
supply_current                  10 uA, tt                    extracted           hold
model_agreement                 10 uA, 100 us, five corners  model, extracted    model
sequencer_failures, _unknowns   Icarus bench                 RTL, model          sequencer
flow_slack_slow, _fast          5 % derate                   routed sky130hd     flow
flow_violations                 routed sequencer             routed sky130hd     flow
transfer_error_1ms (stretch)    10 uA, 1 ms, 85 C            extracted           hold
static_current (stretch)        zero input, tt, low setting  extracted           static
overload_recovery               50 uA, then 5 uA             extracted, RTL      overload
channel_dark                    0 and 5 uA, five corners     extracted, RTL      channel_dark
channel_darkstep                5 uA to 0, five corners      extracted, RTL      channel_darkstep
keepalive_change                1 uA, five corners           extracted, RTL      keepalive_change
channel_three_sigma             5 uA + 1 uA, tt, 30 seeds    extracted, RTL      channel
==============================  ===========================  ==================  ================

The following tables are generated by ``make results`` from that run.

.. include:: results.rst

4.1 Input in darkness
---------------------

Three rows hold the channel to its job in darkness, all in the high
keep-alive setting. channel_dark lights 1 uA pulses with led_en high for
16 ticks (an LED window of about 11.5 us) in darkness and at 5 uA of
ambient. The pulse charge is the charge of OUT over the read window less
that of an equal window without a pulse at the same ambient, and the
figure is the magnitude of Q(0) / Q(5) - 1 in %. The seeded shot noise
is left out of this bench, because the runs with and without a pulse are
cycles of one transient and the noise would not cancel between them.
channel_darkstep lets the ambient fall from 5 uA to darkness between two
cycles and takes the error of the next pulse by the channel row's
definition, so a slow tail sampled as ambient would show there.
keepalive_change changes KEEP from low to high and back in the LED-off
windows at 1 uA of ambient, the least at which the low setting serves,
and takes the worse error of the first pulse after each change.

With the 6 nA of the first design, a pulse from darkness lost 17 % of
its charge in a 15.5 us window and left up to 175 nA on OUT when read
fell (design review, finding D1, extracted channel at tt). With the
planted fault keep_select_inverted, which leaves the keep-alive low in
the high setting, channel_dark reads 18.9 to 29.7 % over the five
corners in the CI run of commit b87f36c (design review, section 5).

4.2 Mismatch of the channel
---------------------------

channel_three_sigma runs the channel bench on 30 fixed mismatch seeds at
tt and judges the signed pulse error at its mean plus or minus three
sigma. The held ambient spreads with M3 and M4, and the pulse gain with
M1 and M2. A run with the mismatch of all other devices turned off
(their threshold-mismatch multiplier set to 1e12 in a scratch copy of
the schematic at commit 88be581, 30 seeds at tt) gave the following
split of the first design's spread.

=====================================  ======================  ==========================
Mismatch left on                       Transfer sigma, 10 uA   Channel sigma, 5 uA
=====================================  ======================  ==========================
every device                           0.587 %                 33.4 nA
M3 and M4                              0.587 %                 33.8 nA
M1 and M2                              0.0025 %                14.0 nA
every other device                     0.0079 %                0.83 nA
=====================================  ======================  ==========================

M3 and M4 were then tripled in area at the same W/L (four 49/7 units in
place of four 28/4), which keeps Vov and gm/Id, and M1 and M2 were
quadrupled (four 20/2 units in place of two 20/1). The following table
gives what the resizing changed, from ``signoff sim`` runs of the model,
hold and track benches on the extracted blocks, before at commit 88be581
and after at commit e01b707 (the resized core, before the keep-alive
input was added). CG is the model bench's measure at its operating
point in track at 5 and 11 uA.

=============================================  ================  ================
Figure                                         Before            After
=============================================  ================  ================
Gate area of M3 and M4                         896 um2           2744 um2
Gate area of M1 and M2                         80 um2            320 um2
Gate area of the support capacitor             240 um2           238 um2
Drawn area of memory_core                      5306 um2          10351 um2
CG at tt, 5 and 11 uA                          5.08, 5.52 pF     12.88, 13.99 pF
Track settling to 0.5 %, ss, 1 uA              8.0 us            10.0 us
Drift of G over 100 us, tt, 85 C, 10 uA        -69.2 uV          -29.4 uV
Drift of G over 100 us, ff, 85 C, 10 uA        -77.4 uV          -32.4 uV
transfer_sigma                                 0.657 %           0.267 %
channel_three_sigma                            126.6 nA          57.0 nA
=============================================  ================  ================

The keep-alive raises the held current of the channel bench from 5 uA
to about 6.5 uA at tt, and the held spread with it, so the sign-off
figure of channel_three_sigma in the table above is higher than the
57.0 nA of the resized core alone. The mismatch draws also follow the
netlist order (design notes, note 17), so any added device moves every
seed's draws. The row is judged at tt. ``signoff sim`` of the channel
bench with 30 seeds at the other corners, at commit a760e0a, gave
58.3 nA at ff, 72.2 nA at sf, 73.1 nA at fs and 106.3 nA at ss, where the
systematic error of the channel is largest. Those runs are records and
gate nothing.

The track bench also steps from a held 10 uA to 11 uA, where the loop
is least damped, and prints the overshoot of that step and of the
steps to 1 uA (overshoot_to11u_pct and overshoot_pct). ``signoff sim``
of the track bench at ss, at commit a760e0a, gives 0.77 % and 0.19 %.
No row judges them. Section 10 gives the noise estimate.

5 Real-number model
===================

model/memory_model.sv models the memory in SystemVerilog with real
numbers, for records too long for the transistors and for the
sequencer's bench. Its current iout is delivered into OUT in read and is
zero otherwise. It follows these equations, with I the tracked current
and gm/Id that of M3.

==================  ============================================================
Part                Equation
==================  ============================================================
gm/Id               2 / (N_UT (1 + sqrt(1 + 4 I / I_SPEC))), the EKV form
Track               first order towards the input, tau = CG / gm
Sampling edge       held current = I - I (COPY_SHARE + gm/Id INJECTION_V)
Hold                G moves at LEAK_G / CG, and the held current by -gm dV(G)
Read                iout = iin - held current
==================  ============================================================

The model bench (scripts/model.py, bench ``model``) takes the parameters
at its own corner from four runs of the extracted blocks. Two hold runs
at 5 and 11 uA with a 10 us hold give the whole step from track to read,
and their operating points in track give gm/Id of M3 and CG (cgg of every
device whose gate is on G, plus the extracted wiring on G). N_UT and
I_SPEC are fitted to the two gm/Id values, and COPY_SHARE and INJECTION_V
to the two steps. One hold of 1 ms at 10 uA gives the drift of G, and
LEAK_G is CG times that drift. The fourth run is the transistors' own
transfer error at 10 uA and 100 us, with the hold bench's definition. The
model then runs in Icarus at 10 uA and 100 us, and model.agreement_pp is
the magnitude of the difference of the two signed errors.

The following table gives the parameters and the agreement of each
corner from ``make model-parameters`` (part of ``make model-records``),
which runs the model bench at the five corners one at a time. The
table's first comment names the commit. CG is in pF, N_UT and
INJECTION_V in mV, I_SPEC in uA, COPY_SHARE in %, LEAK_G (into G) in pA,
and the signed transfer errors of the transistors and the model in %.

.. include:: records/model_parameters.rst

The split of the step into COPY_SHARE and INJECTION_V is a two-point
fit, not a measured charge, and only their sum is checked, at 5 to
11 uA where it is fitted. INJECTION_V comes out negative at every corner
and is largest in magnitude at sf, where COPY_SHARE is largest too.

The planted circuit fault m4_unit_on_vdd leaves one of the four M4 units
dead, which moves the step that the model takes by a quarter of the
current, and the transistors' error with it. The sign-off run catches
it on transfer_error at every corner (design review, section 5).

The following plots give the model's transfer error against hold time
at 10 uA and against held current after 100 us, at each corner's
parameters. Both are made by ``make model-records``, whose tables are in
doc/records/.

.. image:: records/model_hold.png
   :width: 70 %

.. image:: records/model_current.png
   :width: 70 %

Below 5 uA the model extrapolates its step and takes the leakage into G
at 10 uA. The leakage out of G grows with V(G), which is highest at the
lowest current, because most of it is ngspice's gmin across the
junctions on G (section 9). The model keeps one leakage current, so
below 1 uA its records read the error low. The first design's hold
bench gave -0.354 % at tt and 0.1 uA against -0.051 % from the model
(``signoff sim`` at commit c642b36), and this was not rerun on the
resized core.

6 Input range and overload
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
run on the extracted blocks, as ``make results`` writes it. The table's
first comment names the commit.

.. include:: results_overload.rst

The first pulse after the overload is close to the pulse before it at
every corner, so the channel recovers in one cycle. The project's
own row overload_recovery holds that pulse to the 100 nA of the channel
row at every corner. The overloaded pulse itself is not specified.

7 Support capacitor
===================

The support capacitor on G is a pair of pfet_01v8 devices of 17/7
(XCS_1, XCS_2), at M3's length, with source, drain and well on VDD. It
was compared in the hold bench with a sky130_fd_pr__cap_mim_m3_1 of
equal capacitance in its place, and with no support capacitor. Every
figure in this section comes from ``make cap-comparison``, whose tables
name their commit, on the schematic, through
the generated configurations ambient_memory-support_designed,
ambient_memory-support_mim and ambient_memory-support_none.

The equal value is the pair's gate capacitance in track at tt and 10 uA,
read as cgg of XCS_1 and XCS_2 from device probes at the operating
point of the support_cap bench (the hold bench's fixture with the track
phase held), given in the first table below. The following table gives the capacitance on G at the three
conditions of the comparison from ``make cap-comparison``, and its first
comment names the commit. The MIM column follows the kit's capacitor
corner, which is low at ff.

.. include:: records/cap_capacitance.rst

The MIM is one square device sized to that value (the area table gives
its side). The kit's model gives it 2.0 fF/um2 of plate, with 0.15 um
added to w and l for the edge. That model has no separate perimeter term (the
0.19 fF/um of the kit's linear R and C file would add 1.5 %). The MIM is
placed between G and VDD, because the held quantity is the Vsg of M3 and
M4, whose sources are on VDD. Referred to VSS, the MIM would pass about a
quarter of any VDD step into Vsg. The top plate (c0, capm) is on G and
the bottom plate (c1, met3) on VDD, so the bottom plate's own
capacitance to the substrate loads the supply and not G.

The following table gives the area of each option from ``make
cap-comparison``. Its first comment names the commit.

.. include:: records/cap_area.rst

The drawn estimate of (a) counts the diffusion with its 0.29 um source
and drain and a 0.18 um n-well enclosure, without taps. The MIM of (b)
can be placed over M3, M4 or other devices, as long as its edges do not
straddle diffusion, poly, li, met1 or an n-well edge.

The following table gives the signed transfer error (error_signed_pct,
whose magnitude is hold.error_pct) and the drift rate of G as the bench
reports it (g_drift_uv_ms), at 10 uA, from ``make cap-comparison``. Its
first comment names the commit.

.. include:: records/cap_comparison.rst

The drift is a voltage rate, with no capacitance assumed. With a
support capacitor the drift is about a tenth smaller than without,
which is the share of the pair in the capacitance on G. The pair and the
MIM hold within a few hundredths of a percentage point of each other
everywhere, as their capacitances are close. The pair sits at M3's own
Vsg, so its capacitance rises with the stored current and falls when
hot, while the MIM follows the kit's capacitor corner and is low at ff.

The published cell gained a factor of 5.4 from its support capacitor
(26.26 % to 4.88 % after 5 ms, section 12). The gain is far smaller
here, because M3 and M4, four 49/7 units each for matching, already put
about 12 pF on G against the pair's 1.4 pF. At the binding 100 us hold
and at the 1 ms stretch hold every option is well within 2 %. The
sequencer ends the read phase after about 1000 ticks, so with the 1 MHz
clock a hold never reaches 5 ms. The pair is kept, because it is the
technique of this IP, it holds as well as the MIM in about a third of
its area, and it adds capacitance where the droop is worst, at the
highest stored current.

8 Crossings
===========

Before the corners were closed, the shortest bench of each block was run
once at each crossing of the specification's ranges: slow and cold (ss,
1.62 V, -20 C, high R and C), fast and hot at low supply (ff, 1.62 V,
85 C, low R and C), and passives against transistors (ss devices with low
R and C, ff devices with high R and C). The following table gives the
worst figure over the four crossings from ``make crossings``, on the
extracted blocks except for the headroom bench, which runs on the
schematic. The table's first comment names the commit. The design notes
(note 13) give each crossing.

.. include:: records/crossings.rst

The table's last column gives each figure's status at its worst
crossing.

The following table gives the saturation margin Vds - Vdsat (mV) of the
first unit of each device in track or read, whichever is less, with G
(V) in track and the X3 dump current in track (nA), from ``make
headroom`` on the schematic. The runs are in the high keep-alive
setting, so each input current is the photocurrent on top of the
keep-alive of section 3. The table's first comment names the commit.

.. include:: records/headroom.rst

9 Long holds and leakage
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
27 C and 85 C, on the netlists that ``signoff extract`` writes for the
core, the bias and the drivers. It averages each device's current into
G over the hold, and takes CG from the operating point in track. These
long holds are records, and no row judges them. Section 5
gives the model's transfer error against hold time up to 10 ms at every
corner. The following table gives the
currents in pA from ``make leakage``, by extracted device name, terminal
and path (junction or channel), and the table's first comment names the
commit. The last row is CG at the track point times the drift of G.
Currents out of G are negative.

.. include:: records/leakage.rst

The following table gives the transfer error after the 5 ms hold at
10 uA from the same run of ``make leakage``, with the same first comment.

.. include:: records/leakage_hold.rst

G touches two drawn n+ diffusions, the one that the switch and its dummy
share (0.29 um2) and the dummy's own (0.13 um2). Magic extracts the shared
one as a drain of each device and gives the dummy's source the whole
junction of G again, so the netlist carries 0.71 um2 on three terminals,
each with its own gmin. The simulated droop is therefore larger than the
drawn junctions give, on the safe side. The device currents balance CG
times the drift of G in every run but the one at 27 C with gmin at 1 fS,
where both are a few femtoamperes and within the solver's noise. The
larger CG of the resized core, about 14 pF, more than halves the droop
of the first design for the same leakage.

10 Noise
========

ngspice has no periodic noise analysis, and its devices make no noise in
a transient, so the noise of this clocked circuit is an estimate from
two small-signal ``.noise`` runs at fixed phases (benches/noise.sp,
``make noise``). The photocurrent's own shot noise belongs to the signal
and is not counted, and the next stage's 10 kohm is made noiseless.

The first run holds the track phase and gives the noise voltage on G,
integrated from 1 kHz to 10 GHz. The track switch freezes this noise at
the sampling edge, and gm of M3 (from two operating points 1 % apart)
turns it into the rms error of one held sample. Noise below 1 kHz is left
out, because it is nearly the same at the sample and in the LED window
that follows within a millisecond. The second run holds the read phase,
with G held at its tracked value by a source through a 1e12 H inductor,
a short at DC that resonates with CG near 0.04 Hz, and gives the current
noise that reaches OUT during the LED pulse.

Below 1 kHz, and in the PPG band of 0.5 to 10 Hz above all, the noise
is not cancelled by the sample and subtract. The flicker noise of M3 and
M2 frozen on G at each sample reaches OUT through gm of M4, and the
noise of M4 and M2 in read reaches OUT directly. The bench integrates
the noise on G over 0.5 to 10 Hz in track, multiplies it by gm of M4,
integrates the OUT noise over the same band in read, and sums the two as
uncorrelated. The input mirror's low-frequency noise enters both phases
and in the circuit largely cancels, so the sum is an upper estimate.

The following table gives these figures from ``make noise``, on the
extracted blocks in the high keep-alive setting, and its first comment
names the commit. G is the sampled noise on G (uV rms) and Held the
error of one held sample (nA rms). The next four columns give the OUT
current noise density in read (pA/rtHz), and Total the OUT current noise
from 10 Hz to 1 MHz (nA rms). Band G is the noise on G from 0.5 to 10 Hz
(uV rms), and Band the OUT current noise in the PPG band (pA rms).

.. include:: records/noise.rst

The sampled noise on G is close to twice the kT/C of CG, because the
noise of M2, M3 and the switch reaches G through the track loop. With
the resized core CG is near 14 pF, which brings the held noise at 5 uA
in the high setting below the 5.2 nA rms of the first design with the
low one, although the keep-alive raises the held current to about
6.5 uA (design notes). The held error is about 0.1 % of the held
current at every current, one sigma of a single sample, well within the
channel's 100 nA. The read-phase noise is dominated by flicker noise
below 10 kHz, and the PPG band's noise at 5 uA is under a thousandth of
the 1 uA pulse. All figures are estimates, and no row judges them.

11 Layout
=========

The core (memory_core: input_mirror, memory_cell and output_stage) is
drawn as one leaf cell by layout/memory_core.py. The cascode bias and the
switch drivers are drawn as leaf cells of their own, by
layout/cascode_bias.py and layout/switch_drivers.py, to be placed beside
the core. ``make gds`` writes the three cells to build/gds/. The
following table gives each cell from the CI run of commit b87f36c
(``signoff run signoff/memory_core.toml``), which finds no DRC violation
in the kit's KLayout deck or in Magic's full rules, and matches each
cell's schematic by LVS. Parasitics are extracted as capacitance only.

================  ==================  ===========  ======================  ========
Cell              Size                Area         LVS                     Wiring
================  ==================  ===========  ======================  ========
memory_core       101.6 x 101.9 um    10351 um2    38 devices, 10 ports    926 fF
cascode_bias      48.7 x 21.4 um      1042 um2     22 devices, 7 ports     109 fF
switch_drivers    8.6 x 4.2 um        36 um2       12 devices, 11 ports    8.2 fF
================  ==================  ===========  ======================  ========

The core also holds 6 shorted dummies, which LVS drops. In cascode_bias
the VCASN stack lies along the bottom, with a row of VSS taps above it
to keep IBIAS off VCASN, and the VCASP sink, twelve 0.42/15 devices in
series, is folded into five strips above the taps, joined at their left
ends on met1 and at their right ends on met2. XRF is one straight strip
of high-resistance poly. The keep-alive source XKH and its switch XKS
are placed above XPK, and the KEEP inverters beside those of TRACK and
READ in switch_drivers. The drawn core
is shown below.

.. image:: memory_core_layout.png
   :width: 60 %

The figure is made from the GDS by ``make layout-png``. The following
table gives the arrangement of the core.

================  ==================================================================
Group             Arrangement
================  ==================================================================
M3, M4            eight 49/7 units in one row, A B B A B A A B with one shorted
                  dummy at each end, in one n-well at VDD
Support pair      XCS_1 and XCS_2 (17/7) at the two ends of the same row
M3C, M4C          lengthwise under the row, mirrored about its axis
G                 one 2.2 um strap on the axis, down to the track switch
Track switch      the switch and its half-size dummy share their G-side
                  diffusion, so G touches two n+ diffusions
M1, M2            eight 20/2 units A B B A B A A B with end dummies, M1C and
                  M2C above them, p-tap columns beside both rows
Switches, DUMP    at the lower right, away from G, with READ and READ_B on
                  met3 outside the mirror rows
================  ==================================================================

12 Changes from the published cell
==================================

The published cell is described in "Current Memory Circuit of Current
Transfer Structure using a Support MOS Capacitor" (title in
translation), Journal of the Korea Institute of Electronic Communication
Sciences, vol. 15, no. 3, 2020, p. 487. In its 3.3 V, 0.35 um cell the
support capacitor cut the transfer error after 5 ms from 26.26 % to
4.88 %. The port to 1.8 V changed the following, for the reasons given.

=========================  ===========================  ===========================================
Item                       Published cell               This design, and why
=========================  ===========================  ===========================================
Supply, process            3.3 V, 0.35 um               1.62 to 1.98 V, SKY130 1.8 V devices
Headroom                   M3/M4 mirror, no cascodes    four repeated 49/7 pfet_01v8 units near
                                                        Vov = 0.1 V, since pfet_01v8 has a
                                                        threshold up to 1.14 V and G sits near
                                                        0.4 V at ss, -20 C; M2 and M2C in weak
                                                        inversion under G; lvt cascodes M3C and
                                                        M4C on VCASP and M1C, M2C on VCASN, so that
                                                        M1 and M2, and M3 and M4, sit at equal Vds
Switch leakage when hot    track, hold, output phases   M3 and M4 conduct in every phase, into
                                                        DUMP when not in use, so that X3 sits at
                                                        DUMP in read and the off track switch sees
                                                        a gate well below both terminals; G
                                                        touches two n+ diffusions, the one that the
                                                        switch shares with its dummy and the
                                                        dummy's own (section 9)
Injected charge            not compensated              1/0.15 track switch with a half-size dummy
                                                        on G, driven by the complement, and drains
                                                        of M3 and M4 that never move, so the read
                                                        edges do not kick G
Capacitor bias             MOS capacitor, 200 um wide   pfet_01v8 pair of M3's length with source,
                                                        drain and well on VDD, so that it sits at
                                                        M3's own Vsg and stays inverted whenever M3
                                                        conducts (section 7)
Signal switches            single devices               lvt transmission gates for write and read,
                                                        lvt NMOS dump switches, since regular
                                                        devices at 0.9 V and 1.62 V sit in the
                                                        dead zone
Input                      current source               photodiode with 20 pF, and a keep-alive
                                                        current of about 1 uA (or 6 nA, by the KEEP
                                                        input) so that IN stays fast in darkness
Matching                   not stated                   M3 and M4 of 343 um2 a unit and M1 and M2
                                                        of 40 um2, for a channel within 100 nA at
                                                        three sigma of mismatch (section 4.2)
=========================  ===========================  ===========================================
