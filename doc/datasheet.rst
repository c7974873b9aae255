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
darkness. The logic input KEEP, which the sequencer sets at the start of
each track phase, selects about 1 uA or 6 nA of it (section 3), and the
memory takes it up with the ambient.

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
   cascode_bias:  IBIAS --> VCASN, VCASP; keep line KL --> keep-alive (KEEP_B)
   switch_drivers: inverters from TRACK, READ and KEEP
   phase_sequencer: clk, rst_n, led_en, keep_req --> track, read, led_on, keep

Each device of the sketch is built from repeated units, each its own
instance with its own mismatch draw, named X<device>_<n> (XM3_1 to
XM3_8 for M3). A cascode takes the name of its device with C (M3C, with
units XM3C_<n>). The following table gives the devices of the signal
path.

===============  ===============================  =================================
Device           Units                            Type
===============  ===============================  =================================
M1, M2           four 20/2 each                   nfet_01v8
M1C, M2C         two 20/0.5 each                  nfet_01v8
M3, M4           eight 49/7 each                  pfet_01v8
M3C, M4C         one 20/0.5 each                  pfet_01v8_lvt
Support (XCS)    sixteen 49/7                     pfet_01v8
Track switch     1/0.15 and a 0.5/0.15 dummy      nfet_01v8
Write, read      2/0.15 and 4/0.35                nfet_01v8_lvt and pfet_01v8_lvt
Dumps, DUMP      2/0.15 and four 20/0.35          nfet_01v8_lvt
Keep line        XKD 0.42/2, XCK twelve 10/12.5   pfet_01v8, pfet_01v8_lvt
Keep line sink   XNK seventeen 0.42/15 series     nfet_01v8
Keep-alive       XKH a hundred 0.42/2, XKS        pfet_01v8
                 10/0.35, XPK 4/8, one set an
                 input (keepalive_source)
Keep cascode     XKC 2/0.5, one an input          pfet_01v8_lvt
===============  ===============================  =================================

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
KEEP       input      keep-alive setting from the sequencer's keep: high about 1 uA, low 6 nA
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
keep_req   input      keep-alive request, synchronised by two flip-flops that reset to 1
keep       output     keep-alive setting to KEEP (high after reset), changed only where track rises
=========  =========  ==========================================================

3 Operation and timing
======================

The sequencer runs one state machine (TRACK, HOLD, READ, TAIL, GUARD),
whose ticks count from the synchronised edges of led_en as the following
table gives.

====  =================================  ===========================================
Tick  After led_en rises                 After led_en falls
====  =================================  ===========================================
0     track falls (the sampling edge)    led_on falls
1     read rises
2     led_on rises                       read falls
3                                        track rises, keep takes the synchronised
                                         keep_req
====  =================================  ===========================================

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

The keep-alive setting is chosen by the level of KEEP, which the
sequencer drives from its keep output. High is the default and serves
darkness, the usual state of a PPG sensor under skin contact. M1 then
carries about 1 uA with no photocurrent, so the input node's time
constant, CPD n UT over the current, stays under a microsecond, and a
pulse's charge reaches OUT within the read window whatever the ambient.
Low leaves the 6 nA of the first design, for use under an ambient of
about 1 uA or more, where the photocurrent keeps the input fast by
itself and the supply is about 4 uA lower. The static current of
section 4 is given in the low setting. Every other figure of this
datasheet is taken in the high setting.

The user requests a setting on keep_req, at any time. The sequencer
synchronises it by two flip-flops and passes it to keep only on the
tick that raises track, and at the release of reset. A request that
arrives while track is already high waits for the next cycle, so the
keep-alive never changes during a hold or an LED pulse, and the sample
that follows a change takes up the new keep-alive with the ambient. A
request neither restarts nor shortens the 25-tick wait, so it can
neither drop nor shorten an LED window, and a request that chatters
cannot hold track. keep is 1 after reset, and the synchroniser also
clears to 1.

The high keep-alive has a line of its own, KL, in the cascode bias. A
sink of seventeen 0.42/15 devices in series on VCASN takes about 9 nA
of IBIAS into the diode XKD, a pfet_01v8 of 0.42/2, and a hundred
sources XKH of the same unit copy it at a ratio of 100, in weak
inversion. The sources sit in a block of their own, keepalive_source,
one for each input, and feed IN through an lvt cascode XKC (2/0.5, its
gate on VCASP), so that the swing of IN reaches neither the sources nor
the line. The current then moves by under 0.05 % over the IN range,
and in the pair an input's step does not move the other input's
keep-alive through the shared line (section 13). Twelve low-threshold MOS capacitors of 10/12.5 hold the line
at about 10.5 pF, which keeps its own noise in a held sample at 5 uA
under 0.5 nA rms. No cascode or switch gate is on the line, so the read
and track edges do not reach it. The line stays biased in both settings,
and the setting switches only the sources' supply side through XKS, so
the line does not have to start again at a change. At a change the
sources' gates step the line by about 3.6 mV, which recovers with a time
constant of 56 to 75 us, and the first pulse after the change carries
what is left of it at the next sample (row keepalive_change). The low
keep-alive XPK (4/8) in the same block hangs on the VCASP diode, as in
the first design.
The keep-alive flows in M1 to M4 with the photocurrent, so it is sampled
and subtracted with the ambient, and the range of IN (0 to 11 uA) is
photocurrent on top of it.

At power-up, and whenever VDD or IBIAS returns after a loss, the keep
line starts near VDD, and only its 9 nA sink pulls its 10.5 pF down to
the working level. The high keep-alive then rises through the first
holds, and those pulses miss the channel row's 100 nA. Pulses meet the
rows of section 4 only once the line has settled, and every figure of
section 4 is taken from a settled operating point.

The keepalive bench takes the high keep-alive's current in the whole
fixture. At 0, 1, 5 and 11 uA of photocurrent it lets IN settle, holds
IN there, and takes the change of the holding source's current between
the two settings, and it prints the level farthest from 1 uA. The row
keepalive_current holds it to 0.7 to 1.3 uA at every corner at -20 and
85 C. The following table gives every condition of that row from the CI
run whose commit its first comment names.

.. include:: results_keepalive_current.rst

The sequencer's self-checking bench (tests/rtl/phase_sequencer_tb.sv)
drives the real-number model of section 5 with a 1 uA LED pulse over an
ambient that steps through 1, 5, 2, 4, 11 and 0.1 uA. It checks that
track and read never overlap, that every sample follows 25 ticks of
track, that led_on falls with led_en with the clock stopped, that a low
of led_en for 1, 2 or 3 ticks (or less than a tick) inside an LED window
ends the pulse, that the model's output in every full LED window is
within 100 nA of the 1 uA pulse, and that no output is unknown after a
reset at power-up, in an LED window and in track. Its keep cases change
keep_req 1, 10 and 24 ticks before led_en rises, at every tick of two
LED cycles (so in every state), across resets and with the clock
stopped, and toggle it every 10 ticks and every tick. Each case's track,
read and led_on must match tick for tick a run with a steady keep_req,
and keep may change only on a tick where track rises or at the release
of reset. The model takes the keep-alive as part of its input, so a
change in read would also fail the LED-window check. ``make test-rtl``
at commit f0bb3c9 passes 2132 checks with no failure and no unknown
output.

The sequencer is taken through the stock OpenROAD flow of sky130hd
(``make flow``, flow/). Its SDC times clk at 10 MHz, bounds led_en to
led_on at 5 ns pin to pin, bounds each asynchronous input (led_en and
keep_req) to one period before the first synchroniser stage, constrains
keep like track and read, and derates cell and net delays by 5 % (0.95
early, 1.05 late). The routed result is timed one Liberty corner at a
time with the flow's extracted parasitics. Its worst slack and its
violations are rows of section 4. At both corners the worst slack is a hold slack. The worst setup slack is 3.44 ns at the slow corner and 4.29 ns at the fast one, from the flow's timing logs of the CI run of commit b8cf362. The kit's Liberty
corners are not the project's ss and ff corners of supply and
temperature, and the parasitics are the flow's single nominal
extraction.

4 Electrical characteristics
============================

The figures of this section come from the CI run whose commit the
included table names (``signoff run`` on the four configurations in
signoff/ on a clean clone). The analog rows of ambient_memory are
simulated on the drawn macro ambient_memory, in which the core, the
cascode bias, the keep-alive sources and the switch drivers are placed
and strapped (section 14), extracted flat by Magic with capacitance
only, so the straps between the blocks are in every run. The sign-off
tool labels this netlist "configured" in the values file of
ambient_memory. The following table gives what
each row is simulated on and by which bench.

==============================  ===========================  ==================  ================
Row                             Condition                    Source              Bench
==============================  ===========================  ==================  ================
transfer_error                  10 uA, 100 us, five corners  extracted           hold
absolute_error                  1 uA, 100 us, 85 C, ss, ff   extracted           hold
transfer_sigma                  10 uA, tt, 30 seeds          extracted           hold
track_settling                  1 uA, ss                     extracted           track
track_overshoot                 10 to 11 uA, five corners    extracted           track
track_loop_margin               0, 1, 11 uA, five corners    extracted           loop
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
keepalive_midread               1 uA, five corners           extracted, RTL      keepalive_midread
keepalive_current               -20 and 85 C, five corners   extracted           keepalive
held_noise                      5 uA, tt, ss, ff             extracted           held_noise
channel_three_sigma             5 uA + 1 uA, five corners,   extracted, RTL      channel
                                30 seeds each
==============================  ===========================  ==================  ================

The channel_output row of signoff/channel_macro.toml runs the channel
bench on the macro alone, and the rows of signoff/pair_macro.toml are
given in section 13. The following tables are generated by ``make
results`` from that run.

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
keepalive_change requests the high setting and then the low one on
keep_req in the LED-off windows at 1 uA of ambient, the least at which
the low setting serves, and takes the worse error of the first pulse
after each change. keepalive_midread requests the high setting in the
middle of one read window and the low one in the middle of the next,
and holds those pulses and the one after to the channel row's 100 nA.
With the planted fault keep_every_state, which loads keep from the
synchroniser at every clock edge, the keep-alive steps under the pulse,
and keepalive_midread reads 792 to 860 nA over the corners in the same
CI run (design review, section 8).

With the 6 nA of the first design, a pulse from darkness lost 17 % of
its charge in a 15.5 us window and left up to 175 nA on OUT when read
fell (design review, finding D1, extracted channel at tt). With the
planted fault keep_select_inverted, which leaves the keep-alive low in
the high setting, channel_dark reads 16.5 to 27.2 % over the five
corners in the CI run whose commit section 4 names (design review,
section 8).

4.2 Mismatch of the channel
---------------------------

channel_three_sigma runs the channel bench on 30 fixed mismatch seeds at
each of the five corners and judges the signed pulse error at its mean
plus or minus three sigma. The held ambient spreads with M3 and M4, and
the pulse gain with M1 and M2. The following table gives every corner of
that row from the CI run whose commit its first comment names.

.. include:: results_channel_three_sigma.rst

The spread is largest at ss, where gm/Id is highest and the systematic
error of the channel is largest too. A channel run on the schematic at
ss with 30 seeds, with the mismatch of other devices turned off (their
threshold-mismatch multiplier set to 1e12 in scratch copies of commit
9f46f31, the core with four 49/7 units each of M3 and M4 and twelve
support units), gave the following split.

=====================================  ======================
Mismatch left on                       Channel sigma, ss
=====================================  ======================
every device                           25.1 nA
every device but M3 and M4             6.3 nA
every device but M1 and M2             24.1 nA
=====================================  ======================

M3 and M4 were therefore doubled, to eight 49/7 units each at the same
W/L, which halves their threshold variance. The following table gives
what each step of this design changed at ss, from ``signoff sim`` of the
channel bench with 30 seeds on the extracted blocks. Each step adds or
moves devices, which draws every seed anew (design notes, note 17), so
the figures of two steps are not seed for seed. The last step is the
CI run's, on the drawn macro, where the straps and the cascode of the
keep-alive sources move both the draws and the mean.

=========================================  =======  ========  =============
Design at ss                               Mean     Sigma     Three sigma
=========================================  =======  ========  =============
M3, M4 four units, support pair (7d6581e)  25.9 nA  27.1 nA   106.3 nA
Twelve support units (84d5683)             22.3 nA  32.9 nA   121.1 nA
Keep-alive line added (fb88819)            29.6 nA  21.3 nA   93.5 nA
M3, M4 eight units, sixteen support units  14.1 nA  24.4 nA   87.4 nA
(194dc4a)
Drawn macro, keep-alive cascode (b8cf362)  20.4 nA  25.6 nA   97.1 nA
=========================================  =======  ========  =============

A 30-seed sigma is itself uncertain by about 13 %, which is why the
steps move by more than their devices explain. On the schematic at ss,
where the draws of the other devices stay the same, doubling M3 and M4
lowered the sigma from 25.1 to 21.0 nA.

4.3 Track loop
--------------

The track loop (M3, M3C, X3, the track switch, G) is the one feedback
loop of the IP. The loop bench opens the real track switch, so that its
junctions and drive stay on X3 and G, and closes the loop through a
replica of it (1/0.15, gate at VDD) in series with a probe from X3 to G,
both reached by the labelled nets of the extracted core. The probe is a
0 V source in series with the loop and a current source into its X3
side. Two .ac runs, one with 1 V from the series source and one with
1 A from the current source, give the return ratio by Tian's method,
T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(X3 side) / v(G) from the
first run and Ti = -(i - 1) / i from the probe current i of the second.
At crossover the impedance into G is near 1/gm3 and that back into X3
near 1 Mohm, so a voltage injection alone would misread the loop. The
method is checked on a two-pole loop with a hand-worked margin (66.79
degrees at 45.50 kHz) and on synthetic records of a loaded loop
(tests/test_loop.py).

The bench prints loop.phase_margin_deg, the crossover frequency and the
loop gain at 10 Hz. The row track_loop_margin holds the margin to at
least 60 degrees at 0, 1 and 11 uA (high setting) at every corner. The
following table gives every condition of that row from the CI run whose
commit its first comment names.

.. include:: results_track_loop_margin.rst

The dominant pole is that of CG, since the loop's current gm3 charges G
through the switch, and the second is that of X3 through the switch's
on resistance, so the margin is about 90 degrees less atan(gm3 Ron CX3 /
CG) and rises with CG. The following plot gives the return ratio at ss
and 11 uA, where the crossover is highest, from ``make loop-plot``.

.. image:: loop_gain.png
   :width: 70 %

The track bench also steps from a held 10 uA to 11 uA, where the loop
is least damped, and the row track_overshoot holds the overshoot of that
step to 0.1 % at every corner. With the high keep-alive on the cascode
line VCASP it was 0.77 % at ss (commit a760e0a), because every track
edge kicked VCASP and the keep-alive passed that on into IN. Section 10
gives the noise estimate.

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

The planted circuit fault m4_unit_on_vdd leaves one of the eight M4
units dead, which moves the step that the model takes by an eighth of
the current, and the transistors' error with it. The sign-off run catches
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

The support capacitor on G is sixteen pfet_01v8 units of 49/7 (XCS_1 to
XCS_16), at M3's length, with source, drain and well on VDD, so that it
sits at M3's own Vsg and stays inverted whenever M3 conducts. It is
sized from the noise of a held sample (section 10), which falls only as
CG grows, and it is at least half of CG. The units are also the end
dummies of the M3 and M4 array, two pairs at each end of both rows,
where they shield G (section 11). The support_cap bench (the hold
bench's fixture with the track phase held, cgg from device probes on
the schematic) gives 27.6 pF of support against 10.8 pF each for M3 and
M4 at 5 uA and tt, 56 % of the devices' capacitance on G (``signoff
sim`` of benches/support_cap.sp at commit dccedc3). The drawn core is
20,333 um2 (section 11), against the published cell's 54,000 um2.

The support units were compared in the hold bench with a
sky130_fd_pr__cap_mim_m3_1 of equal capacitance in their place, and with
no support capacitor. Every figure in the rest of this section comes
from ``make cap-comparison``, whose tables name their commit, on the
schematic, through the generated configurations
ambient_memory-support_designed, ambient_memory-support_mim and
ambient_memory-support_none.

The equal value is the support units' gate capacitance in track at tt
and 10 uA, read as cgg from device probes at the operating point of the
support_cap bench. The following table gives the capacitance on G at
the three conditions of the comparison, and its first comment names the
commit. The MIM column follows the kit's capacitor corner, which is low
at ff.

.. include:: records/cap_capacitance.rst

The MIM is sized to that value in square devices (the area table gives
their side). The kit's model gives it 2.0 fF/um2 of plate, with 0.15 um
added to w and l for the edge. That model has no separate perimeter term
(the 0.19 fF/um of the kit's linear R and C file would add a little
more). The MIM is placed between G and VDD, because the held quantity is
the Vsg of M3 and M4, whose sources are on VDD. Referred to VSS, the MIM
would pass a share of any VDD step into Vsg. The top plate (c0, capm) is
on G and the bottom plate (c1, met3) on VDD, so the bottom plate's own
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

The drift is a voltage rate, with no capacitance assumed, so it falls
with CG. With the support capacitor the drift is a little under half of
that without, since the support units are a little over half of the
capacitance on G, and the 5 ms error is 2.2 to 2.8 times smaller. The support units and the MIM hold within a few
hundredths of a percentage point of each other, as their capacitances
are close. The support units sit at M3's own Vsg, so their capacitance
rises with the stored current and falls when hot, while the MIM follows
the kit's capacitor corner and is low at ff.

The published cell gained a factor of 5.4 from its support capacitor
(26.26 % to 4.88 % after 5 ms, section 12). The gain here is smaller,
because M3 and M4, eight 49/7 units each for matching, already put 19 to
23 pF on G. At the binding 100 us hold and
at the 1 ms stretch hold every option is well within 2 %. The sequencer
ends the read phase after about 1000 ticks, so with the 1 MHz clock a
hold never reaches 5 ms. The support units hold as well as the MIM in
less area, add capacitance where the droop is worst, at the highest
stored current, and serve as the array's end dummies.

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
crossing. The zero-input supply, a stretch row judged at tt in the low
setting, reads 101 nA at the crossing of ff devices with high R and C
(1.98 V, 85 C), over its 100 nA. The keep line's own 9.5 nA makes the
difference from the first design, and the case stands in
signoff/pending as static_current_crossing.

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

``make leakage`` runs the hold bench at 10 uA with a 5 ms hold at 27 C
and 85 C, at tt (1.80 V) and at ff (1.98 V), on the netlists that
``signoff extract`` writes for the core, the bias and the drivers. It averages each device's current into
G over the hold, and takes CG from the operating point in track. These
long holds are records, and no row judges them. Section 5
gives the model's transfer error against hold time up to 10 ms at every
corner. The following table gives the
currents in pA at tt from ``make leakage``, by extracted device name,
terminal and path (junction or channel), and the table's first comment
names the commit. The last row is CG at the track point times the drift
of G. Currents out of G are negative.

.. include:: records/leakage_tt.rst

The following tables give the transfer error after the 5 ms hold at
10 uA from the same run of ``make leakage``, first at tt and then at ff,
each with its first comment.

.. include:: records/leakage_hold_tt.rst

.. include:: records/leakage_hold_ff.rst

The currents at ff are in records/leakage_ff.rst. The 5 ms hold at 85 C
stays within 2 % at tt and at ff with both values of gmin.
G touches two drawn n+ diffusions, the one that the switch and its dummy
share (0.29 um2) and the dummy's own (0.13 um2). Magic extracts the shared
one as a drain of each device and gives the dummy's source the whole
junction of G again, so the netlist carries 0.71 um2 on three terminals,
each with its own gmin. The simulated droop is therefore larger than the
drawn junctions give, on the safe side. The device currents balance CG
times the drift of G in every run but the one at 27 C with gmin at 1 fS,
where both are a few femtoamperes and within the solver's noise. With
CG near 47 pF at 5 uA the droop is about a ninth of the first design's
for the same leakage.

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
(uV rms), and Band the OUT current noise in the PPG band (pA rms). Held
band is the held noise folded into the PPG band (pA rms): each LED window
subtracts one held sample, the held error is white from sample to sample,
and at 100 samples a second it spreads over 0 to 50 Hz, of which 9.5 Hz
lies in 0.5 to 10 Hz. Shot band is the photodiode's own shot noise at
the input current in that band, sqrt(2 q I 9.5 Hz) (pA rms), the floor
that the channel is measured against.

.. include:: records/noise.rst

The row held_noise holds the held noise at 5 uA to 3.0 nA rms at tt, ss
and ff. It counts every device of the extracted core, bias and drivers,
the keep-alive line and its sources among them, whose noise reaches G
through IN and the track loop. The line's time constant of 56 to 75 us
puts most of its noise above the 1 kHz at which the figure starts. The
following table gives the row's conditions from the CI run whose commit
its first comment names.

.. include:: results_held_noise.rst

The sampled noise on G is close to twice the kT/C of CG, because the
noise of M2, M3 and the switch reaches G through the track loop, and part
of it does not fall as CG grows (design notes, note 34). The support
capacitor was therefore sized from the held-noise target. The held
error is about 0.05 % of the held current, one sigma of a single sample,
well within the channel's 100 nA.

In the PPG band both parts stand far above the photodiode's shot noise.
At 5 uA the folded held noise and the flicker noise of M3, M4 and M2
(Band) are each hundreds of times the shot noise of the photocurrent in
the same band, so the channel, and not the photodiode, sets the noise
floor of a PPG reading. Band counts the flicker of the keep-alive line
too, which flows in both phases and largely cancels in the subtraction,
so it is an upper estimate. All figures are estimates, and only the
held noise is a row.

11 Layout
=========

The core (memory_core: input_mirror, memory_cell and output_stage) is
drawn as one leaf cell by layout/memory_core.py. The cascode bias, the
keep-alive sources of one input and the switch drivers are drawn as leaf
cells of their own, by layout/cascode_bias.py, layout/keepalive_source.py
and layout/switch_drivers.py, and the two macros of section 14 place
them. ``make gds`` writes the leaves and the macros to build/gds/. The
following table gives each leaf from the CI run whose commit section 4
names (``signoff run signoff/memory_core.toml``), which finds no DRC
violation in the kit's KLayout deck or in Magic's full rules, and
matches each cell's schematic by LVS. Parasitics are extracted as
capacitance only.

================  ==================  ===========  ======================  ========
Cell              Size                Area         LVS                     Wiring
================  ==================  ===========  ======================  ========
memory_core       133.7 x 152.1 um    20333 um2    60 devices, 10 ports    2116 fF
cascode_bias      54.8 x 67.5 um      3703 um2     49 devices, 6 ports     456 fF
keepalive_source  40.5 x 23.7 um      958 um2      103 devices, 5 ports    222 fF
switch_drivers    8.1 x 4.2 um        34 um2       10 devices, 10 ports    7.1 fF
================  ==================  ===========  ======================  ========

LVS counts every unit of the core as a device of its own. The shorted
end dummies of the M1 and M2 row are not devices of the schematic, and
LVS drops them.

In cascode_bias the VCASN stack lies along the bottom, with a row of VSS
taps above it to keep IBIAS off VCASN, and the VCASP sink, twelve
0.42/15 devices in series, is folded into five strips above the taps.
XRF is one straight strip of high-resistance poly. The keep line's sink
lies in six strips above the existing bias, with VCASN brought to them
on met2 over VSS. An n-well of its own holds the keep line diode and the
twelve decoupling capacitors in three strips of four, and KL is a port.
In keepalive_source the switch XKS, the cascode XKC and XPK lie along
the bottom of one n-well, and the hundred sources lie above them in ten
strips of ten. Every second strip is mirrored, so that the sources'
drain buses (KD) face each other and the KL gate bars face each other,
and each strip's switched supply bus runs over its drain bus, so the
drawn coupling to KL adds little to the step at a change of setting.
IN reaches only XKC and XPK, 0.04 fF from KL in the extraction. KD is a
labelled net. The switch drivers hold one KEEP inverter beside those of
TRACK and READ. The drawn core is shown below.

.. image:: memory_core_layout.png
   :width: 60 %

The figure is made from the GDS by ``make layout-png``. The following
table gives the arrangement of the core.

================  ==================================================================
Group             Arrangement
================  ==================================================================
M3, M4            sixteen 49/7 units in two rows crossed about the centre,
                  A B B A B A A B over B A A B A B B A, in one n-well at VDD
Support units     sixteen 49/7 units (XCS), two pairs at each end of both rows,
                  so they are the array's end dummies and shield G
G                 a bus along each row's gate heads, joined in met3 on the axis,
                  down to the track switch
S3, S4            joined between the rows in met3 over the centre strips
M3C, M4C          lengthwise under the array, mirrored about its axis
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
Headroom                   M3/M4 mirror, no cascodes    eight repeated 49/7 pfet_01v8 units near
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
Capacitor bias             MOS capacitor, 200 um wide   sixteen pfet_01v8 units of M3's size with
                                                        source, drain and well on VDD, so that they
                                                        sit at M3's own Vsg and stay inverted
                                                        whenever M3 conducts, sized from the held
                                                        noise and more than half of CG (section 7)
Signal switches            single devices               lvt transmission gates for write and read,
                                                        lvt NMOS dump switches, since regular
                                                        devices at 0.9 V and 1.62 V sit in the
                                                        dead zone
Input                      current source               photodiode with 20 pF, and a keep-alive
                                                        current of about 1 uA from a line of its own
                                                        (or 6 nA, by the KEEP input, set by the
                                                        sequencer) so that IN stays fast in darkness
Matching                   not stated                   M3 and M4 of eight 343 um2 units each and
                                                        M1 and M2 of four 40 um2 units each, for a
                                                        channel within 100 nA at three sigma of
                                                        mismatch at every corner (section 4.2)
=========================  ===========================  ===========================================

13 Pseudo-differential pair
===========================

The pair ``ambient_pair`` holds two channels, A and B, sampled at the
same edges by one sequencer, for a receive channel with two
photodiodes. The next stage takes OUT_A - OUT_B, or each output alone.
When both photodiodes see the same ambient, the difference also cancels
the ambient's change during the hold, which one sample and subtract
leaves at its output (a 100 Hz lamp flicker of 2 uA moves a single
output by about 93 nA over a window, section 13.3).

13.1 Ports
----------

The pair has the ports of ``ambient_memory`` with IN and OUT doubled,
as the following table gives.

=============  =========  ==========================================================
Port           Direction  Function
=============  =========  ==========================================================
VDD, VSS       supply     1.62 to 1.98 V, ground
IN_A, IN_B     input      photodiode anodes, 0 to 11 uA into each pin
OUT_A, OUT_B   output     to the next stage inputs near 0.9 V, open outside read
IBIAS          input      50 nA reference current into the pin, shared
TRACK, READ    input      phases from the one sequencer, shared by both channels
KEEP           input      keep-alive setting from the sequencer's keep, both inputs
=============  =========  ==========================================================

13.2 Operation
--------------

Both cores share one cascode bias, so VCASN, VCASP and the keep line KL
are common, and IBIAS is not doubled. Each input has its own
keepalive_source on the one keep line, set by the one KEEP input. One
set of switch drivers drives both cores, so both track switches open at
the same edge, and the drawn pair gives the straps from the drivers
equal lengths to both cores (section 14). The read edges of both cores
kick the shared lines at once, and an input that steps while the other
holds loads them unequally. The cascode of each keep-alive source keeps
an input's swing off the keep line, which carried it to the other
channel in the first drawing (design notes, note 38). An input left
open leaves the other channel within its rows.

13.3 Figures
------------

The pair's rows are judged on the drawn macro ``ambient_pair``
(signoff/pair_macro.toml), extracted flat by Magic with capacitance
only, with the sequencer RTL in the loop. The corner runs carry no
mismatch, so there the two channels differ only by their inputs and by
the drawn asymmetry. The flicker and offset figures also run on 30
mismatch seeds at tt. The following table gives the rows and their
conditions.

=========================  ==================================================  ==========
Row                        Condition                                           Limit
=========================  ==================================================  ==========
pair_channel               A at 2 uA and B at 9 uA, pulses of 1 and 0.5 uA,    100 nA
                           worse output, five corners
pair_flicker               change of the window mean of OUT_A - OUT_B under    10 nA
                           2 uA of 100 Hz flicker on 5 uA, equal 1 uA
                           pulses, phase 0 and 90, five corners
pair_flicker_three_sigma   the same on 30 seeds at tt, both phases             -10 to 10 nA
pair_offset                window mean of OUT_A - OUT_B at 5 uA, sigma of      40 nA
                           30 seeds at tt
pair_crosstalk             change of OUT_B's window mean at 5 uA while A       2 nA
                           steps from darkness to 11 uA with a 1 uA pulse,
                           five corners
pair_supply                both inputs at 10 uA, tt, one cycle                 120 uA
pair_open                  IN_B open, A's pulse error at 5 uA, five corners    100 nA
=========================  ==================================================  ==========

The flicker's phase matters because the lamp is not locked to the LED
cycle. At phase 0 the ambient crosses 5 uA between the two flickering
windows and moves fastest over each hold, and each output drifts by
92.7 nA at tt in the CI run's bench, which the pair cancels to its A to
B gain spread. At phase 90 the peak lies at the sampling edges, so both
windows sample about 7 uA, and the spread of the two held copies (M3
against M4 in each channel) shows in the difference. That spread is
the one open figure of the pair: pair_flicker_three_sigma is met at
phase 0 and missed at phase 90 (results of section 4), and it stays in
signoff/pending with four recorded attempts at the size of M3 and M4
(doc/attempts/pair_flicker_three_sigma.rst), which point to M3 and M4
of about three times today's area at twice their length. The crosstalk bench lets the shared
lines settle for two LED windows before the two that it compares. The
figures of every configuration are in the results of section 4; the
following tables give every condition of the pair's corner rows from
the same CI run, first pair_channel, then pair_flicker, pair_crosstalk
and pair_open.

.. include:: results_pair_channel.rst

.. include:: results_pair_flicker.rst

.. include:: results_pair_crosstalk.rst

.. include:: results_pair_open.rst

13.4 Rejection of a changing ambient
------------------------------------

``make rejection`` takes the real-number model of section 5 with each
corner's parameters through LED cycles of the channel bench's timing
under a sine of 2 uA on 5 uA of ambient, with 1 uA pulses, and gives the
ratio of the sine's amplitude to the largest change of the output's
window mean that it causes, over 16 phases, from 10 Hz to 10 kHz. For
the pair it takes B's gain, and then also B's held copy, three sigma of
the A to B difference above A's. Two transistor runs of the single
channel at tt, at 100 Hz and 1 kHz, check the model. The record and its
plot follow, and the record's first comment names its commit and
netlist.

.. include:: records/rejection.rst

.. image:: rejection.png
   :width: 70 %

The figure is made by ``make rejection-plot``. Commercial PPG front ends
quote about 60 dB of ambient rejection up to 1 kHz. One channel of this
design gives far less at 100 Hz, because the window mean lies tens of
microseconds after the sample and a single sample and subtract follows
the ambient's slope over that time. The pair recovers most of it while
the two channels' gains match, but the spread of the held copies sets a
floor near 37 dB at three sigma below 1 kHz, which the row
pair_flicker_three_sigma judges at 100 Hz and which is open (section
4 and signoff/pending). A shorter LED window, or a sample taken closer
to the window's middle, would raise the single channel's figure, and
neither is part of this design.

14 Macros
=========

Each product is handed over as one drawn macro with its LEF. A short
klayout.db script places the drawn leaves as cell instances and joins
them with straps that it places itself (layout/macro.py, called by
layout/ambient_memory.py and layout/ambient_pair.py). The bias and the
drivers sit on the macro's vertical axis, with a channel of met3 tracks
between them and each core, and met4 straps run across. In the pair,
core B is placed as in the single channel and core A is its mirror image
about the axis, so every strap from the drivers has the same length to
both cores. The keep-alive sources of each input sit in the free lower
corner of its core, next to the core's IN. ``make gds`` writes the
leaves and both macros to build/gds/, and ``make lef`` has Magic write
each macro's LEF from its GDS (``lef write -pinonly``, CLASS BLOCK) into
build/lef/, neither of which is committed. Each macro is the one cell of
its own configuration (signoff/channel_macro.toml and
signoff/pair_macro.toml), whose drc, lvs, pex and lef checks run in CI,
and ambient_memory is also the one cell of signoff/ambient_memory.toml,
so every row of the single channel runs on the macro's extraction.

The following table gives the two macros, with the area and wiring
capacitance that signoff's lvs and pex checks report in the CI run of
section 4.

==============  ================  =========  ========  ==============================================
Macro           Size              Area       Wiring    Ports on the lower edge, except where named
==============  ================  =========  ========  ==============================================
ambient_memory  197.8 x 157.1 um  31059 um2  2939 fF   IN, TRACK, READ, KEEP, VDD, VSS on met3, IBIAS
                                                       on met1, OUT on met2 at the core's outer edge
ambient_pair    340.4 x 157.1 um  53470 um2  5371 fF   IN_A, IN_B, TRACK, READ, KEEP, VDD, VSS on
                                                       met3, IBIAS on met1, OUT_A and OUT_B on met2
                                                       at the outer edges
==============  ================  =========  ========  ==============================================

The layout script prints the length of each drive strap from the axis
to each core. ``make gds`` at the commit of the CI run gives the same
length to A and to B for every drive: 69.90 um for TRACK_S, 76.90 um
for TRACK_B, 200.26 um for READ_S and 211.06 um for READ_B. The drawn
macros are shown below, the single channel first.

.. image:: ambient_memory_layout.png
   :width: 60 %

.. image:: ambient_pair_layout.png
   :width: 90 %

Both figures are made from the GDS by ``make macro-png``. The supply
pins are small met3 pins at the lower edge, to which the integrator's
power straps connect, and the macros carry no power ring of their own.
