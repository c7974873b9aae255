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
