=====================================================
Attempts at the pair's flicker residue at three sigma
=====================================================

The row pair_flicker_three_sigma holds the change of the window mean of
OUT_A - OUT_B under 2 uA of 100 Hz flicker on 5 uA, on 30 mismatch seeds
at tt, within -10 and 10 nA at three sigma about the mean. At phase 0,
where the ambient moves fastest over the holds, it is met. At phase 90,
where the flicker's peak lies at the sampling edges, the residue is the
A to B spread of the held copies (M3 against M4 in each channel) times
the 2 uA by which the sampled ambient moves, and the row is missed.

Each attempt below changed only the units of M3 and M4, in a scratch
copy of the tree, and ran ``signoff sim signoff/pair_macro.toml
pair_flicker --corner tt --samples 30 --at phase=90 --schematic -j 4``
on the pair's schematic, with the saturation margins of the single
channel from the headroom bench (``signoff sim
signoff/ambient_memory.toml headroom --schematic``) where the size
changed. The bounds are the mean less and plus three sigma.

The following table gives the attempts.

=======  ======================================  ====================  =====================================
Attempt  M3 and M4, each                         Three-sigma bounds    Headroom at ss, 11 uA (least margin)
=======  ======================================  ====================  =====================================
1        eight 49/7 units, as built              -24.5 to 23.8 nA      93.1 mV (M2), record of make headroom
2        eight 24.5/14 units, the same area      -15.6 to 15.1 nA      91.8 mV (M2); M3 at 169.7 mV
3        sixteen 49/7 units, twice the area      -16.4 to 16.1 nA      not run (same W/L as attempt 1)
4        sixteen 24.5/14 units                   -12.4 to 12.2 nA      92.5 mV (M2); M4C at fs, 1 uA, 121.6 mV
=======  ======================================  ====================  =====================================

The design as built gives -21.1 to 17.5 nA on the drawn macro in the
CI run of commit b8cf362, and gave -17.2 to 20.2 nA there before the
keep-alive cascode (``signoff sim signoff/pair_macro.toml pair_flicker
--corner tt --samples 30 --at phase=90`` at commit afd1312), since the
cascode's devices move the draws of the extracted netlist. Twice the
area lowers the spread by about the square root of two, as the
threshold mismatch predicts. Twice the length at the same area lowers
it further, because gm/Id of M3 and M4 falls and their threshold
mismatch weighs less in the current, and both together give attempt 4,
still 22 % over the limit, with the least margin at ss unchanged.
Within 10 nA the spread must fall by a further factor of about 1.25
from attempt 4's, which the square-root trend puts at about 1.5 times
its area again: about 16,500 um2 of M3 and M4 gate in each channel
against 5,488 um2 today, with the support capacitor at their length and
each core redrawn at about twice its area. None of the attempts was
adopted in this design: each misses the row, and each would redraw the
core and move every other row of the channel. The row stays open in
signoff/pending with the figure of the design as built.
