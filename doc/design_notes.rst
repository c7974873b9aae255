=================================================
Ambient memory: design notes
=================================================

Each design failure met while building the first cut is listed with its
cause and fix. Figures are from ``signoff sim`` runs on the schematic.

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
recharge the 20 pF photodiode by about 0.4 V. A keep-alive current of
about 12 nA, mirrored from the VCASP diode into IN, now keeps M1
conducting. It flows through M2, M3 and M4 alike, so it cancels at OUT.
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

7 Crossings
===========

``make crossings`` runs the shortest bench of each block once at each
crossing of the specification's ranges, on the schematic, at commit
3d45697. Its generated configuration (ambient_memory-crossings) includes
the sign-off configuration and adds three corners, so that signoff judges
every row at them. Each bench and corner is a signoff run of its own, 24
in all, and five more runs of the static_items bench split the
zero-input supply by branch. The crossings are given in the following
table.

=========  =======  ======  ===========  =======  ===================================
Corner     Process  VDD     Temperature  R and C  Crossing
=========  =======  ======  ===========  =======  ===================================
ss         ss       1.62 V  -20 C        high     slow and cold, the locked ss corner
ff_lowvdd  ff       1.62 V  85 C         low      fast and hot at low supply
ss_lowrc   ss       1.62 V  -20 C        low      slow devices, low R and C
ff_highrc  ff       1.98 V  85 C         high     fast devices, high R and C
=========  =======  ======  ===========  =======  ===================================

The core (input_mirror, memory_cell and output_stage) is run through the
hold bench at 10 and 1 uA after 100 us and through the track bench,
cascode_bias through the static and headroom benches, and switch_drivers
with the sequencer RTL through the channel bench. The following table
gives each figure against its row's limit. No row judges the headroom
margin, so it is held to the 50 mV of the design review. The least
margin is that of M2 at every crossing.

==============================  ========  =======  =========  ========  =========  ==============
Figure                          Bench     ss       ff_lowvdd  ss_lowrc  ff_highrc  Limit
==============================  ========  =======  =========  ========  =========  ==============
Transfer error, 10 uA, 100 us   hold      0.353 %  0.097 %    0.353 %   0.135 %    at most 2 %
Absolute error, 1 uA, 100 us    hold      1.20 nA  0.81 nA    1.20 nA   2.96 nA    at most 40 nA
Track settling to 0.5 %, 1 uA   track     8 us     10 us      8 us      10 us      at most 20 us
Channel pulse error             channel   12.4 nA  3.7 nA     12.4 nA   5.6 nA     at most 100 nA
Least saturation margin, 11 uA  headroom  94.6 mV  96.9 mV    94.6 mV   103.1 mV   at least 50 mV
Static supply, zero input       static    221 nA   284 nA     221 nA    345 nA     at most 100 nA
==============================  ========  =======  =========  ========  =========  ==============

Every binding row is met at all four crossings, as signoff judged them.
The static row, a stretch row set at tt alone, is missed at all four, as
it is at tt. At ss the read switch drops 52 mV and DUMP sits at 0.51 V,
as in the design review.

The crossings of passives against transistors give the figures of the
matching locked corners. ss_lowrc repeats ss to four digits, and
ff_highrc gives the 0.135 % of ff at 10 uA. The only kit passive in the
schematic is the poly filter XRF, which carries no DC current, and the
wire loads are fixed capacitors. These two crossings must therefore be
run again on the extracted core.

The static supply is split by branch in the following table (static_items
bench, operating point in track, nA). Nothing else draws more than
0.1 nA.

=========  ======  =====  =====  ==========  ====  ====  =======
Corner     Supply  VCASN  VCASP  Keep-alive  M3    M4    Drivers
=========  ======  =====  =====  ==========  ====  ====  =======
tt         226.5   55.1   55.1   38.4        38.6  38.6  0.6
ss         220.2   54.0   53.9   37.4        37.4  37.4  0.0
ff_lowvdd  283.2   54.4   54.5   39.9        40.9  41.0  52.4
ss_lowrc   220.2   54.0   53.9   37.4        37.4  37.4  0.0
ff_highrc  343.7   56.2   56.3   41.4        42.5  42.6  104.5
=========  ======  =====  =====  ==========  ====  ====  =======

Two causes stand out.

The keep-alive current is 37 to 41 nA at every corner, tt included,
against the 12 nA of note 2, and M3 and M4 carry a copy each. XPA (4/1)
and XPK (1/1) fall in different width bins of the kit's pfet_01v8 model
(the bins from w = 3 um and from w = 1 um at l = 1 um), whose thresholds
differ. Both work in weak inversion, so XPK copies about 0.7 of XPA's
current instead of a quarter. The keep-alive cancels at OUT, so no
binding row sees it. The proposed mend builds XPA from four 1/1 units,
the unit of XPK. On a copy of cascode_bias in build/, ``signoff sim``
gives 14.0 nA of keep-alive and 154 nA of static supply at tt with it,
and track settling at ss stays at 8 us. VCASP rises by 50 to 75 mV,
however, which cuts the read margin of M4 at sf, 11 uA from 112 mV to
66 mV. The mend is therefore left to the bias design. If XPA stays as it
is, note 2 and the datasheet should give 38 nA.

At ff and 85 C the drivers draw 52 nA at 1.62 V and 105 nA at 1.98 V. Two
of the four inverter outputs are low at any time, and the off 1/0.15
pfet_01v8 of each leaks 26 nA and 52 nA there (0.3 nA at tt). The
proposed mend gives the four driver pfets a length of 0.35 um. On a copy
of switch_drivers in build/, ``signoff sim`` gives 0.03 nA of driver
current at ff_highrc (239 nA of static supply), and moves the transfer
error at 10 uA, 100 us by at most 0.011 points and the channel pulse
error by at most 0.44 nA at the five locked corners.

Neither mend is made in cells/. The static row stays missed at tt with
either, and the first costs headroom.
