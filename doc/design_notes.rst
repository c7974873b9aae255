=================================================
Ambient memory: design notes
=================================================

Each design failure met while building the design is listed with its
cause and fix. Notes 1 to 6 come from the first cut, with figures from
``signoff sim`` runs on the schematic. Later notes name the run that gave
each figure. Note 13 records the crossing runs, which were made before
the bias change of note 16.

1 VCASN left floating
=====================

The first cascode bias drew its 50 nA diode on the IBIAS pin but never
joined it to VCASN. The operating point failed with a singular matrix at
VCASN, M3 stayed off and the hold bench read 0.1 uA of supply. VCASN is
now taken from the IBIAS node through about 30 kohm of high-resistance
poly into a MOS decoupling capacitor, which also keeps the reference's
own edges off the cascode gates.

2 Track settling from a held zero at the limit
==============================================

The track bench at ss gave 20 us from a held zero against the 20 us
limit (5 us from a held 10 uA). At zero photocurrent M1 carries no
current, so IN sinks towards ground, and the 1 uA step must first
recharge the 20 pF photodiode by about 0.4 V. A keep-alive current,
mirrored from the VCASP diode into IN, now keeps M1 conducting. It was
sized for about 12 nA, and was 38 nA (note 11) until note 16 set it to
about 6 nA. It flows through M2, M3 and M4 alike, so it cancels at OUT.
Settling is 8 us at ss and 10 us at ff.

3 M2 close to triode at 11 uA
=============================

With a 0.42/10 diode over a 0.42/10 triode device, VCASN left M2 only
14 to 36 mV above Vdsat at 11 uA (``make headroom``). Longer devices and
a triode stack of two 0.42/15 devices raise VCASN by 60 to 80 mV, so M2
now has at least 87 mV of margin.

4 Operating point lost with 20 um NMOS at ss
============================================

The bias stack with 0.42/20 devices gave 'Transient op failed, timestep
too small' at ss, -20 C. The devices sit at the top of the kit's last
length bin. A length of 15 um, two in series where more is needed,
converges at every corner.

5 M4 near triode at sf
======================

With two 10/1 regular-threshold diodes, VCASP left M4 with 51 mV of
margin in read at sf, 11 uA. A single 4/1 diode lowers VCASP by about
70 mV, which gives at least 108 mV, and the keep-alive mirror was
shrunk to match.

6 DUMP above 0.5 V
==================

Three 20/0.5 lvt diodes put DUMP at 0.56 V at ss, 11 uA. Four 20/0.35
diodes bring it to 0.51 V. The NMOS dump switches still see 1.1 V of
gate drive, so this is noted in the design review and left.

7 Memory gate coupled to X3 in the first floorplan
==================================================

The first drawn core, which passed DRC and LVS, ran X3 across the array
over the gates of M3, Y down beside the array and TRACK along its foot.
Its extraction coupled 3.5 fF from X3, 1.0 fF from Y and 0.31 fF from
TRACK into G. X3 moves by about 0.8 V when read starts, which by estimate
(0.8 V times 3.5 fF over 5.5 pF, at gm/Id of 13) costs about 0.7 % of
transfer error. This was found in the extracted netlist and was never
simulated. The floorplan was reworked so that M3C and M4C lie beside the
track switch under the array and the drives leave the cell outside the
mirror rows. The coupling into G is now 0.30 fF from X3, 0.05 fF from Y
and 0.06 fF from each of TRACK and TRACK_B.

8 Circuit fault missed once the core was drawn
==============================================

The planted fault swapped_dump_drive patched cells/memory_core.spice
alone. Once the rows simulated the extracted core, the patched schematic
no longer reached any simulation, and ``signoff run
signoff/ambient_memory.toml --only faults`` reported that no item of
channel_pattern went from pass to fail. The slip is now planted in the
schematic and in the drawn core alike (the X3 dump switch's gate joined to
the READ_B line), and the fault rebuilds the GDS. It is caught with
29793 nA on channel_pattern.

9 Support comparison ran the product cell in every option
=========================================================

After memory_core was listed with its layout, the first run of ``make
cap-comparison`` gave three identical columns. Its generated
configurations took the cell list of the sign-off configuration, in which
memory_cell is no longer a cell of its own, so the variant netlist was
never used. The configurations now list the core by its three schematic
blocks, and the columns differ as before (section 6 of the datasheet).

10 Simulated droop at 27 C is gmin
==================================

The first cut's review put about 0.68 pA on each n+ junction of G at tt,
27 C, and drew the track switch and its dummy with a shared G-side
diffusion to cut it. ``make leakage`` shows that this current is
ngspice's gmin (1 pS) across each junction times V(G) of 0.68 V. The
kit's diodes leak 1 to 3 fA there. With gmin at 1 fS the 5 ms transfer
error at tt, 27 C falls from 2.47 % to 0.16 %. Magic also extracts the
shared diffusion as a drain of each device and gives the dummy's second
terminal the whole junction of G again, so the netlist carries three
terminals and 0.71 um2 of junction on G where 0.42 um2 is drawn. Both
effects make the simulated droop larger than the layout's, so the
sign-off runs keep ngspice's default gmin and the figures stay on the
safe side. At 85 C the dummy's own diffusion carries 1.02 pA of the
1.48 pA that the diodes draw.

11 Keep-alive current three times its design value
==================================================

The crossing runs (section 13) itemise the zero-input supply at 38 nA of
keep-alive at tt, with a copy each in M3 and M4, against the 12 nA that
note 2 sized. XPA (4/1) and XPK (1/1) fall in different width bins of
the kit's pfet_01v8 model, whose thresholds differ, and both work in
weak inversion, so XPK copies about 0.7 of XPA's current instead of a
quarter. The keep-alive cancels at OUT, so no binding row sees it. Four
1/1 units for XPA would give 14 nA, but raise VCASP by 50 to 75 mV and
cut M4's read margin at sf, 11 uA from 112 mV to 66 mV (one
``signoff sim`` run on a copy in build/, not kept as a target). The bias
was left as it was then. Note 16 later brought the keep-alive to about
6 nA with a 4/4 diode, which moves VCASP by 16 to 24 mV only.

12 Switch drivers leaked when hot
=================================

At ff and 85 C, the off 1/0.15 pfet_01v8 of each low driver output
leaked 26 nA at 1.62 V and 52 nA at 1.98 V, so the drivers drew 52 nA
and 105 nA of the zero-input supply (``make crossings``, schematic, at
commit 3d45697). The four driver PMOS are now 0.35 um long. The drivers
then draw under 0.1 nA at every crossing, and the transfer error and
channel pulse error move by at most 0.011 points and 0.44 nA at the
locked corners (``signoff sim`` on a copy in build/ before the change).

13 Crossings
============

``make crossings`` runs the shortest bench of each block once at each
crossing of the specification's ranges. Its last run is at commit
c642b36, after the bias change of note 16. The hold, track, static and
channel benches run on the extracted blocks (the core, the cascode bias
and the switch drivers), and the headroom and static_items benches,
which probe devices by name, on the schematic. Its generated
configuration (ambient_memory-crossings) includes the sign-off
configuration and adds three corners, so that signoff judges every row
at them. Each bench and corner is a signoff run of its own, 24 in all,
and five more runs of the static_items bench split the zero-input supply
by branch. The crossings are given in the following table.

=========  =======  ======  ===========  =======  ===================================
Corner     Process  VDD     Temperature  R and C  Crossing
=========  =======  ======  ===========  =======  ===================================
ss         ss       1.62 V  -20 C        high     slow and cold, the locked ss corner
ff_lowvdd  ff       1.62 V  85 C         low      fast and hot at low supply
ss_lowrc   ss       1.62 V  -20 C        low      slow devices, low R and C
ff_highrc  ff       1.98 V  85 C         high     fast devices, high R and C
=========  =======  ======  ===========  =======  ===================================

The core is run through the hold bench at 10 and 1 uA after 100 us and
through the track bench, cascode_bias through the static and headroom
benches, and switch_drivers with the sequencer RTL through the channel
bench. The following table gives each figure against its row's limit. No
row judges the headroom margin, so it is held to the 50 mV of the design
review. The least margin is that of M2 at every crossing.

==============================  ========  ========  =========  ========  =========  ==============
Figure                          Bench     ss        ff_lowvdd  ss_lowrc  ff_highrc  Limit
==============================  ========  ========  =========  ========  =========  ==============
Transfer error, 10 uA, 100 us   hold      0.439 %   0.121 %    0.439 %   0.146 %    at most 2 %
Absolute error, 1 uA, 100 us    hold      2.76 nA   0.75 nA    2.76 nA   3.93 nA    at most 40 nA
Track settling to 0.5 %, 1 uA   track     8 us      12 us      8 us      12 us      at most 20 us
Channel pulse error             channel   18.4 nA   5.7 nA     18.4 nA   8.5 nA     at most 100 nA
Least saturation margin, 11 uA  headroom  94.7 mV   97.1 mV    94.7 mV   103.3 mV   at least 50 mV
Static supply, zero input       static    86.9 nA   87.0 nA    86.9 nA   90.6 nA    at most 100 nA
==============================  ========  ========  =========  ========  =========  ==============

Every row is met at all four crossings, as signoff judged them, the
static stretch row too. At ss the read switch drops 52 mV and DUMP sits
at 0.51 V, as in the design review. The crossings of passives against
transistors give the figures of the matching locked corners to three
digits, because the core's wiring adds only 450 fF in all and the one
kit resistor, the filter XRF, carries no DC current. Track settling at
the fast, hot crossings is 12 us, against 10 us before note 16. The
smaller keep-alive current is the likely cause, since the step from a
held zero must first recharge the photodiode (note 2). This was not
run apart.

The zero-input supply is split by branch in the following table
(static_items bench, schematic, operating point in track, nA). Nothing
else draws more than 0.1 nA.

=========  ======  =====  =====  ==========  ====  ====  =======
Corner     Supply  VCASN  VCASP  Keep-alive  M3    M4    Drivers
=========  ======  =====  =====  ==========  ====  ====  =======
tt         87.0    55.1   13.2   6.1         6.3   6.3   0.0
ss         86.0    54.0   13.1   6.3         6.3   6.3   0.0
ff_lowvdd  85.5    54.4   13.0   5.7         6.2   6.2   0.0
ss_lowrc   86.0    54.0   13.1   6.3         6.3   6.3   0.0
ff_highrc  88.7    56.2   13.5   5.9         6.5   6.5   0.0
=========  ======  =====  =====  ==========  ====  ====  =======

Notes 11 and 12 give the two causes that the first run of the crossings,
on the schematic at commit 3d45697, found in this split: the keep-alive
current, mended by note 16, and the driver leakage when hot.

14 Overshoot counted the sampling edge
======================================

The first run of the track bench's 11 uA step on the extracted core
(``signoff sim`` at ss, commit d945797) printed 0.81 % overshoot, where
the first cut's review had 0.05 % at ss on the schematic. The loop was
not ringing. The measure took the settled value of G at the end of the
track window, where the track switch's drive crosses VDD/2, and the
switch is already off there, so the charge injected at the sampling edge
was counted as overshoot. The settled value is now taken 0.5 us before
the end of the window, and a known-answer test with a kick in the last
0.2 us holds the measure to it. The CI run of commit 078f7f9 gives
4.4e-6 % at ss, and ``signoff sim`` of the track bench at ff, at the same
commit, gives 0.0036 %. Both are on the extracted blocks.

15 Pin filter bridged in the first bias floorplan
=================================================

The first drawn cascode_bias placed the gate contacts of the VCASP sink
(on VCASN) next to the IBIAS gates of the VCASN stack. Its extraction put
7 fF from IBIAS to VCASN, across the 30 kohm pin filter XRF, which lets
the reference's edges past the filter. A row of VSS taps now runs
between the two stacks, and the coupling is 0.96 fF in the extraction of
the CI run of commit 078f7f9. The first floorplan's coupling was read from
its extracted netlist and never simulated.


16 Static current above its stretch limit
=========================================

The zero-input supply was 227 nA at tt on the extracted blocks (CI run of
commit 078f7f9) against the 100 nA stretch limit. Only the 50 nA
reference is fixed. The rest was the VCASP sink, a copy of the VCASN
stack at the full 50 nA, and the keep-alive current of note 11 with its
two copies in M3 and M4. One attempt at a lower-current bias was made,
and it meets the row. The VCASP sink now has twelve 0.42/15 devices in
series against the three of the VCASN stack, so it draws a quarter of
IBIAS. The VCASP diode went from 4/1 to 4/4, which keeps its current
density and moves VCASP by 16 to 24 mV. The keep-alive source went from
1/1 to 4/8, in the same width bin as the diode, so it copies about half
of the diode's current instead of 0.7 of it.

The following table splits the zero-input supply by branch, from the
static_items bench on the schematic at tt (operating point in track,
nA), before and after the change. The figure on the extracted blocks is
88.2 nA (``signoff sim`` of the static bench at tt) against 227 nA
before. The runs of this note were made on the change that became
commit ab99007, whose devices and layout they simulate; only comments
of the schematic were written after them.

==========  ======  =====  =====  ==========  ====  ====
Bias        Supply  VCASN  VCASP  Keep-alive  M3    M4
==========  ======  =====  =====  ==========  ====  ====
Before      225.9   55.1   55.1   38.4        38.6  38.6
After       87.0    55.1   13.2   6.1         6.3   6.3
==========  ======  =====  =====  ==========  ====  ====

The headroom bench on the schematic at tt, ss, sf and fs, at 1 and
11 uA (the corners of ``make headroom`` without its 5 and 10 uA points),
keeps the least saturation margin at 94.7 mV (M2, ss, 11 uA). The
largest loss is M4C in read at fs, 1 uA, from 125 to 104 mV.
``signoff sim`` of the hold, track, channel, pattern and overload
benches on the extracted blocks meets every row at every corner: transfer error at most 0.44 %, track
settling 8 us at ss, channel pulse error at most 18.4 nA, overload
recovery at most 16.8 nA. The folded sink makes cascode_bias 5.2 um
taller (1042 um2 against 780 um2). DRC and LVS of the three cells pass
(``signoff run signoff/memory_core.toml --only drc,lvs``).

17 Mismatch sigma moved with the netlist order
==============================================

The CI run of commit 12cad34 gave a transfer-error sigma of 0.66 % over
30 seeds, against 0.48 % in the CI run of commit 078f7f9, though no
device of the core changed between them. The bias change of note 16 put
nine more devices in cascode_bias, whose instance comes ahead of the
core in ambient_memory, so every seed now draws a different threshold
for each device of the core. With the bias moved after the core in a
scratch copy of each commit (d560da5 before note 16 and 12cad34 after
it, ``signoff sim`` of the hold bench at tt, 10 uA, 30 seeds, extracted
blocks), both give 0.57 %. The mismatch of the new bias therefore adds
nothing that 30 seeds can resolve, and the spread from 0.48 % to 0.66 %
is that of the 30-seed estimate itself, about 13 % of the sigma at one
standard error. The row stays met at 0.66 % against 1.0 %, and the
instance order is left as it is.

18 Folded sink failed its first DRC and LVS
===========================================

The first drawing of the folded VCASP sink (note 16) failed
``signoff run signoff/memory_core.toml --only drc,lvs``. At a strip pitch
of 1.2 um the gate heads of each strip came 0.15 um from the poly of the
strip below (poly.2, 0.21 um), and the wider XPA and XPK left 0.35 um
between the select layers of neighbouring PMOS (psdm.1, 0.38 um). LVS
found one open net: moving the VSS rail to the right of the folded
strips left the right-hand VSS column of the decoupling device XCN
unconnected. The pitch is now 1.3 um, the PMOS row is spaced 0.65 um
diffusion to diffusion, and both VSS columns of XCN are strapped to the
top taps. DRC and LVS then pass for all three cells.

19 Read-phase noise at a false operating point of G
===================================================

The read phase of benches/noise.sp held G at its tracked value through a
noiseless 1 Tohm source. ngspice's gmin across the junctions on G is of
the same order as that source, so G settled at 0.18 V instead of the
tracked 0.73 V (tt, 5 uA, extracted blocks), M4 drove 66 uA into OUT,
and the small-signal gm of M4 from G to OUT read 3.2 uS, because G moved
only a quarter of each step of the source. The bench now finds, from two
operating points, the source voltage that puts G at its tracked value,
and prints the remaining difference (read_g_error_mv, 0.034 mV). The gm
of M4 then reads 81.7 uS against 81.0 uS for M3. At tt and 5 uA
(``signoff sim signoff/ambient_memory.toml noise --corner tt --at
iin=5e-6``), the OUT current noise density in read rose from 28.0 to
61.7 pA/rtHz at 100 Hz and from 12.5 to 23.5 pA/rtHz at 1 kHz, and the
read-phase noise from 10 Hz to 1 MHz from 2.39 to 3.74 nA rms. The
sampled noise on G in track did not change (held_noise_na 5.23 nA).

20 Switched keep-alive short at sf
==================================

The first switched keep-alive source, a 1/4 pfet_01v8_lvt with its gate
on VCASP, gave 0.57 uA at sf (1.62 V, 85 C) against the 0.6 uA below
which a pulse from darkness starts to lose charge, and 1.19 uA at ff.
These are operating points of the schematic at each corner, with zero
photocurrent, from a scratch deck outside the project. The source is now
1/3, which gives 0.75 uA at sf, 1.30 uA at ss, 1.48 uA at tt, 1.53 uA at
fs and 1.58 uA at ff by the same runs. The switch XKS drops at most 30 mV,
and in the low setting the branch carries 1.4 to 2.1 pA at tt, sf and ff.

21 Keep-alive switch head under the least metal area
====================================================

The first drawing of XKS and XKH failed ``signoff run
signoff/memory_core.toml --only drc,lvs`` on cascode_bias (m1.6 in
KLayout, met1.6 in Magic), because the met1 on the contact head of the
1 um gate of XKS is under 0.083 um2. LVS passed. A 0.6 um met1 pad on
that head, which also carries the KEEP_B label, clears the rule, and DRC
and LVS then pass for all three cells.

22 Sequencer lost after a reset of the channel deck
===================================================

The first channel_dark bench ran its pulsed and blank cases as four runs
of one deck, with ``alterparam`` and ``reset`` between them. After each
reset ngspice warned of mismatched XSPICE and co-simulator input counts
(3 against 0) for the sequencer, because Icarus can't be loaded a second
time in one ngspice process. The later runs had no sequencer (3987 rows
against 4264), and ``signoff sim`` of the bench at tt gave no value. The
bench now runs six 16-tick cycles in one transient, a blank cycle and
two pulsed cycles in darkness and then the same at 5 uA, with the pulse
switched per cycle by a source of its own. The seeded shot noise is
left out of this bench, since it would not cancel between cycles.

23 Held noise above its target before the resizing
==================================================

The noise bench on the extracted blocks at tt and 5 uA gave a held
noise of 6.64 nA rms in the high setting, 27 % above the 5.23 nA of the
low setting, against the 10 % allowed for the darkness input. The excess
is not the noise of the keep-alive source. The low setting at 6.49 uA,
the same total current as 5 uA plus the 1.49 uA keep-alive at tt, gives
6.65 nA rms. The held noise is the sampled noise on G (about 65 uV rms)
times gm of M3, and gm follows the held current, so any keep-alive adds
its share of the held current to the noise. Even the least keep-alive
of 0.6 uA would add about 12 %. The runs were ``signoff sim signoff/ambient_memory.toml noise
--corner tt`` with ``--at iin=5e-6``, then with ``--at keep=0`` at
``iin=5e-6`` and at ``iin=6.49e-6``, on the core before its resizing.
The resized core (note 25) nearly triples CG,
which lowers the sampled noise on G from about 65 to 41 uV rms. The
same run on it, in the high setting, gives 4.18 nA rms at tt and 5 uA,
within the target (``make noise``, datasheet section 10), so the
target is met by the resizing and not by a smaller keep-alive.

24 Resized core failed its first DRC and LVS
============================================

The first drawing of the resized core (M1 and M2 in eight 20/2 units,
M3 and M4 in eight 49/7 units) failed ``signoff run
signoff/memory_core.toml --only drc,lvs``. LVS counted 10 nfet_01v8
groups against 6, because the IN gate strap still ended at the third
strip of the old mirror row and left the gates of the added units open.
DRC found the main and cascode N1 vias 0.3 um apart (via.2, 0.17 um),
the side n-tap metal of the taller array 0.07 um from the VDD strap at
its top corners (met1.2), and the cascode row more than 15 um from any
p-tap once the tap columns moved out beside the wider mirror row (LU.2).
The strap now reaches the last strip, a cascode column next to a main
column of its own net joins it in metal 1 without a second via, the
strap overlaps the tap metal, and a p-tap column was added on each side
of the cascode row. DRC and LVS then pass for all three cells.

25 Channel missed its three-sigma row before the resizing
=========================================================

With M3 and M4 at four 28/4 units each and M1 and M2 at two 20/1 units
each, the channel bench on 30 mismatch seeds at tt (``signoff sim
signoff/ambient_memory.toml channel --corner tt --samples 30``,
extracted blocks) gave a signed pulse error of 5.0 nA mean and 40.5 nA
sigma, 126.6 nA at three sigma against 100 nA. Nearly all of the
spread came from M3 and M4 (33.8 nA of the 33.4 nA on the schematic)
and 14.0 nA from M1 and M2. M3 and M4 now have four 49/7 units each
(three times the area at the same W/L, so Vov and gm/Id are unchanged)
and M1 and M2 four 20/2 units each (four times the area). The same run
on the redrawn core gives 6.7 nA mean and 16.8 nA sigma, 57.0 nA at
three sigma.

26 Read-phase hold point of G missed at ff
==========================================

``make noise`` at commit e05eafb (extracted blocks) put G in read 355,
423 and 468 mV above its tracked value at ff and 1, 5 and 10 uA
(read_g_error_mv), against at most 0.05 mV at tt and ss. M4 is then
nearly off, and its gm from G to OUT reads 0.08 to 0.11 uS against 38 to
140 uS for M3. A copy of the ff, 5 uA run deck in build/ with the hold
points printed gave G at 0.097, 0.120, 0.163 and 0.378 V for VHOLD at
g_track (0.987 V) plus 0, 0.5, 1 and 2 V. At ff and 85 C the current
that pulls G down is far from linear in V(G), so the bench's two-point
secant asks for 14.5 V on VHOLD and G lands at 1.41 V. The read-phase
figures at ff in doc/records/noise.rst (the four densities, the total,
and the PPG-band figures of the log) are therefore taken at a false
operating point, while the sampled noise on G in track is not affected.
The source now holds G through a 1e12 H inductor, which is a short at
DC, so G sits exactly at its tracked value whatever the leakage, and
which resonates with CG near 0.04 Hz, below the PPG band. A 1 ohm
resistor in series is raised to 1e15 ohm in track to open the branch.
``signoff sim`` of the noise bench at 5 uA then gives read_g_error_mv
of 0 and gm of M4 of 101.7 uS at tt and 89.6 uS at ff, against 100.8 and
88.8 uS for M3, and the tt figures are those of the previous bench.

27 Keep-line sink above its 10 nA
=================================

The first sink of the keep-alive line was 15 devices of w=0.42 l=15 in
series on VCASN, a fifth of the 50 nA of the three-device VCASN stack by
count. ``signoff sim`` of the keepalive bench gave 10.3 to 10.9 nA in the
line over the corners, over the 10 nA that the line may take. A series
stack does not divide exactly by its count, because the top device's
drain sits at the line and not at its own Vgs. The sink is now 17
devices, which take 9.0 to 9.6 nA.

28 Supply switch of the keep-alive sources dropped too much
===========================================================

With the 100 sources in weak inversion, the 1/1 supply switch of the
previous keep-alive dropped about 30 mV at 1 uA, which costs a factor of
exp(-30 mV / n UT), about 0.3, of the sources' current. XKS is now 10/0.35
and drops at most 0.84 mV at 1.3 uA.

29 Keep-alive sources kicked their line at a change of setting
==============================================================

When the supply switch closes, the sources' common source node rises by
about 0.36 V and pulls the line up through the sources' gate capacitance.
With the sources 4 um long the step was 7 mV on the schematic, and it
recovers with the line's time constant of 56 to 75 us. The sources are
now 2 um long, which halves it to 3.0 mV. The first extraction gave
3.85 mV, because each strip's metal 2 bus of the switched node ran over
the next strip's line bar. The bus now runs over the IN bus and the step
is 3.6 mV extracted. The remaining step is what keepalive_change sees:
17 to 36 nA over the corners in place of 2.9 to 9.4 nA with the sources
on VCASP, within its 100 nA. Shorter sources would halve it again at
1.5 times the keep-alive's mismatch, and twice the decoupling would lower
it by about a third at the sample, so neither was taken.

30 Channel's first pulse took the start of the keep-alive line
==============================================================

Once the sequencer drove KEEP, ``signoff sim signoff/ambient_memory.toml
channel --corner ss --samples 0`` gave 42.7 nA on the first pulse and
19.2 nA on the second, against 26.5 nA with KEEP from a fixed source.
d_cosim holds every output at zero until Icarus reports, and Icarus sees
no edge of rst_n at time 0, so the operating point had the low setting.
KEEP then rose at the first clock edge and stepped the line by about
4 mV, which was still 2 mV off when the first sample was taken at 42 us.
A chip long out of reset is in the high setting, so the benches now run
the sequencer inside a harness (benches/sequencer_harness.sv) that
carries keep inverted to a bridge that inverts it back. The same run
then gives 19.3 nA and 17.2 nA, and 7.4 nA at tt.

31 Keep requests between cycles landed a cycle late
===================================================

keepalive_change changed KEEP at 150 and 290 us, once read had fallen.
With KEEP taken from the sequencer, a request that arrives after track
has risen waits for the next rise of track, so both changes landed a
whole cycle late and the bench no longer judged the first pulse after
each change. The requests now come at 141 and 281 us, in the tail of
each cycle, and are taken at the rises of track at 145.5 and 285.5 us.

32 Keep request synchroniser at the release of reset
====================================================

With the keep_req synchroniser cleared by the internal reset, it still
held its reset value of 1 at the release, where keep takes the request,
so a low request waited a whole cycle. The synchroniser is now cleared
by rst_n itself, so by the release it has sampled keep_req twice. Its
reset value of 1 can then no longer reach an output, so the bench cannot
see it, and the value is kept for the case of a reset shorter than two
clock edges.

33 First drawings of the keep-alive line failed DRC
===================================================

The redrawn switch drivers left a met1 notch where a tap's metal ended
inside the supply column, and the redrawn bias placed the new tap row
0.34 um from the psdm of the row below, against 0.38 um. The taps of the
drivers now run further right and the bias's new tap row was moved.
``signoff run signoff/memory_core.toml --only drc,lvs`` then passes.

34 Half of CG left the held noise above its target
==================================================

Eight 49/7 support units (15.2 pF, 55.6 % of 27.35 pF at 5 uA, tt) met
the plan's sizing, but ``signoff sim signoff/ambient_memory.toml noise
--at iin=5e-6`` gave a held noise of 3.150, 3.184 and 3.060 nA at tt, ss
and ff, over the 3.0 nA target before the keep-alive line was counted.
A fit of the squared noise to a + b / CG over the runs before and after
gives a of about 2.5 nA squared that does not fall with CG, which the
plan's kT/C scaling left out. Scratch runs with an ideal capacitor added
on G (not in the product) showed that about 6 pF more was needed, so the
support capacitor is twelve units, about 23 pF at 5 uA.

35 The support capacitor left the channel's three sigma over its limit at ss
=============================================================================

The plan expected the larger support capacitor to bring the channel's
three-sigma figure at ss within 100 nA, through a smaller injection
step. With twelve support units ``signoff sim signoff/ambient_memory.toml
channel --corner ss --samples 30`` on the extracted blocks gave 22.3 nA
mean and 32.9 nA sigma, 121.1 nA at three sigma (commit 84d5683). Two
schematic runs at ss that kept every other draw the same showed that the
capacitor lowered the mean by 3.6 nA and left the spread as it was,
because the injection step was no longer the large term. Turning off the
mismatch of M3 and M4 (their threshold-mismatch multiplier at 1e12 in a
scratch copy) left 6.3 nA of the 25.1 nA sigma, and turning off that of M1
and M2 left 24.1 nA, so M3 and M4 set the spread. They are now eight 49/7
units each at the same W/L, which halves their threshold variance at the
same headroom (least margin 92.9 mV at ss and 11 uA, M2, from ``make
headroom`` at commit a4c3e76 on the schematic), and the
support capacitor grew to sixteen units to stay above half of CG. The
variance fell to about 0.6 of its value, not 0.5, because G rose by
about 43 mV and gm/Id of M3 rose from 15.5 to 16.9 at 5 uA. The same
30-seed run on the merged design gives 87.4 nA at ss and 46.4 to 65.1 nA
at the other corners (commit 194dc4a).

36 The model bench lost the keep-alive sources when they left the bias
=======================================================================

When the hundred keep-alive sources moved from cascode_bias into their
own block keepalive_source (commit 330594b), the model bench failed with
"unknown subckt keepalive_source" on every netlist, because its hold
deck drops the ``.include`` lines of the top cell and the bench's cell
list did not hold the new block. The bench now takes the drawn macro
ambient_memory as its one cell, and scripts/netlists.py finds the core
inside the macro's flat extraction by the names that signoff gives its
nets (xcore_g). On the schematic, where the core is a hierarchy of three
blocks, the same script flattens it, so the model's records also run on
the schematic (``make rejection`` does).

37 The keep-alive leaf and the macros at their first DRC and LVS
================================================================

Four slips of the first drawings, each found by ``signoff run ... --only
drc,lvs``. The VDD line of keepalive_source stopped 0.03 um short of the
tap metal, which gave met1 spacing errors and a floating well in LVS,
and now joins both taps. Pin centres of the leaves fall between grid
points (2.8925 um), so the two edges of a cut centred there rounded
apart into a 0.155 um via1 and a 0.205 um via2, and every cut of the
macro script is now centred on the 5 nm grid first. The core's VDD line
starts 0.385 um inside its edge, so a stub to the edge missed it and LVS
showed the core's well as a net of its own, and each stub now runs to
the pin's centre. After the source strips were mirrored (note 38), the
macro's landing on KL fell on a KS bus, which shorted KL to KS, and a
landing pad wider than the KL column left notches of 0.09 um to the KL
bars, so KL is now taken between two facing KL bars on a pad as narrow
as the column. Magic's plain ``lef write`` put the local interconnect of
the bias's resistor head into the pin IBIAS, which signoff's lef check
refused as metal off the pin's net, so the LEF is written with
``-pinonly`` and the rest of the metal goes to obstructions.

38 Channel A's input reached channel B through the keep line
=============================================================

On the drawn pair, ``signoff sim signoff/pair_macro.toml pair_crosstalk``
gave 2.15 nA at sf against 2 nA. A's IN moves by 0.136 V when A steps
from darkness to 11 uA and by 37 mV for a 1 uA pulse. It reached KL
through 29.6 fF of the source strips' wiring, where each strip's IN bus
faced the next strip's KL bar, and through the sources' own gate-drain
capacitance. KL then stepped by about 0.4 mV and recovered over its time
constant near 60 us, so B's sample and B's read window saw keep-alive
currents that differed by about 2.8 % a millivolt of 0.93 uA. Mirroring
every second strip, so that IN buses face IN buses and KL bars face KL
bars, lowered the wiring to 15.7 fF and the figure to 1.16 nA. That
figure was too kind, because the bench compared the first two LED
windows after the operating point, where KL was still settling: with A
doing nothing OUT_B moved by 1.73 nA between them at sf. The bench now
judges the last two of four windows, and then read 2.86 nA at sf. The
fix is an lvt cascode XKC (2/0.5, gate on VCASP) between the sources'
drains and IN, so that IN's swing no longer reaches the sources or KL
(IN to KL 0.04 fF in the leaf's extraction). The row then reads 1.27 to
1.57 nA at the five corners on the drawn macro. About 1.5 nA of A's step
is left, and the waveforms point to VCASN, which A's step kicks by about
1.5 mV and which sets the keep line's sink, but that path was not
isolated. The cascode lowered the keep-alive current by about 5 %
(0.862 uA at ss, -20 C) and raised keepalive_change by about 3.3 nA,
because the sources' drains now float in the low setting and kick KL
when they turn on.

39 The flicker figure hid the spread of the held copies
========================================================

The first pair_flicker bench put the flicker's zero crossing between the
two flickering LED windows, where the ambient moves fastest over each
hold and the A to B gain spread lets part of the drift through. On 30
seeds at tt that gave 4.26 nA at three sigma on the schematic, within
10 nA. The rejection record showed that the spread of the two held
copies (M3 against M4 in each channel, a sigma near 0.32 %) multiplies
the level of the ambient at the sampling edge, so a flicker whose peak
lies there moves OUT_A - OUT_B by that spread times 2 uA. The mains
flicker is not locked to the LED cycle, so both rows now take the worse
of the two phases. At phase 90, 30 seeds at tt give -21.1 to 17.5 nA at
three sigma on the drawn macro (CI run of commit b8cf362), and phase 0
gives -2.8 to 3.8 nA. The figure falls only with the area of
M3 and M4 (doc/attempts/pair_flicker_three_sigma.rst), and the row stays
open.

40 Smaller slips of the pair's benches
======================================

d_cosim can't run Icarus again after a ``reset`` ("This VVP simulation
has already run and can not be reused"), so a deck can't run the pair
with and without flicker as two transients. The flicker bench runs one
transient with two steady LED windows and then two under flicker. Without
mismatch the two channels are exactly alike and the residue prints near
1e-7 nA, which signoff refuses as a figure that lacks its unit's prefix,
so the bench lists both residue figures as printed, and a run fails
unless the ambient of each flickering window leaves its steady window's
by at least 0.1 uA, so a missing flicker can't pass.

41 The macro left the static current 0.3 nA under its stretch limit
====================================================================

The zero-input supply in the low setting is 99.70 nA at tt on the drawn
macro against 98.27 nA on the separate leaves (``signoff sim
signoff/ambient_memory.toml static --corner tt``), and 99.47 nA with the
cascode of note 38. The likely cause is the drive straps between the
drivers and the core, 23 to 45 fF on each of TRACK_S, TRACK_B, READ_S and
READ_B, charged once a cycle; this is an estimate from the extracted
capacitances, not a separate run. The row is a stretch row and still
met at tt.
