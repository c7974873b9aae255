=================================================
Ambient memory: design review results
=================================================

1 Review
========

The plan was reviewed before design work against the requirement alone.
Each finding below has a failing case worked through the plan, the fix
that the design now carries, and the run that covers it. A result names
the run that gave it. The results of R1 to R12 come from the first cut,
on the schematic with estimated wire loads, unless a later run is named.
Section 2 gives the findings of the review of the first cut, whose
results come from the drawn and extracted blocks, and sections 3 to 6
those of the signed-off channel, of the plan for darkness and yield, of
the channel in darkness and at three sigma, and of the plan for the
keep-alive leg, whose results come from the design as it stands.

The following table lists the findings and their results.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 22 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - R1
     - pfet_01v8 threshold leaves no headroom under G
     - ss, 1.62 V, -20 C, 10 uA: G at 0.18 V against 0.40 V needed by
       M2 and M2C
     - breaks rows
     - M3, M4 and the support capacitor stay pfet_01v8 of one length near
       Vov = 0.1 V; M2 and M2C in weak inversion; lvt cascodes M3C and M4C
     - ``make headroom`` (ss, sf, fs at 1, 5 and 11 uA)
     - Met. G is 0.41 V at ss, 11 uA. The least margin Vds - Vdsat is
       87 mV (M2), 217 mV (M2C), 122 mV (M3), 236 mV (M3C), 108 mV (M4)
       and 129 mV (M4C), each at least 50 mV. With the keep-alive and the
       resized core the least is 90.8 mV (M2) at ss and 11 uA on top of
       the keep-alive (``make headroom`` at commit 1bc6016).
   * - R2
     - Dump switch of X3 driven by the wrong phase
     - any corner in track: G tied to DUMP, half the input stored
     - breaks the function
     - X3's dump closes with read, Y's dump with write
     - hold bench at tt, 10 uA; X3 dump current in track from ``make
       headroom`` on the schematic (C3); planted fault
       ``swapped_dump_drive`` on channel_pattern
     - Met. Transfer error 0.091 % at 10 uA, 27 C (CI run of commit
       12cad34). X3 dump current in track at most 2.7e-4 nA at tt, ss,
       sf and fs, 1 to 11 uA (``make headroom`` at commit 078f7f9). The
       planted fault is caught with 29715 nA on channel_pattern (CI run
       of commit 12cad34).
   * - R3
     - Sign of the OUT current
     - perfect memory, 5 uA ambient, 1 uA pulse read as 2000 nA
     - breaks rows
     - every OUT figure counts the current that the next stage delivers
     - known-answer tests of the pulse measurement (tests/test_measure.py)
     - Met. 1.000 uA gives 0 nA, 1.050 uA gives 50 nA, -1.000 uA gives
       2000 nA, in both orders of two pulses.
   * - R4
     - Channel row had no budget, M1 and M2 at different Vds
     - ff, sf, fs at 85 C: 107 to 167 nA against 100 nA
     - breaks a row
     - channel budget in nA and the cascode M1C on VCASN
     - channel bench at all five corners, residue printed apart from the
       pulse; M1 against M2 Vds in the headroom bench
     - Met. Pulse error 2.3 to 12.9 nA, residue 1.4 to 12.6 nA. M1 and
       M2 Vds agree within 6 mV in track and read.
   * - R5
     - Track-settling figure did not exercise the memory loop
     - ss, -20 C: a 2 uA to 1 uA step measured only the tail of IN
     - coverage
     - windows start from a held 10 uA and from a held zero
     - track bench at ss, both starts
     - Met. 8 us (5 us from 10 uA, 8 us from zero) against 20 us.
   * - R6
     - Read and dump switches in the dead zone at 1.62 V
     - ss, -20 C, 10 uA into OUT at 0.9 V: 0.15 to 0.25 V dropped
     - margin
     - lvt write, read and dump switches; NMOS dump switches
     - ``make headroom``
     - Met. V(Y) - V(OUT) is at most 52 mV against 150 mV. DUMP reaches
       0.51 V at ss, 11 uA, just above the 0.5 V aim, with the dump
       switches still at Vgs = 1.1 V.
   * - R7
     - Fast led_en could overlap track and read
     - led_en low for 4 to 22 ticks: track windows under 20 us
     - breaks the function
     - one state machine, track and read as bits of one state register,
       25-tick least track time
     - the sequencer's self-checking bench around the model
       (tests/rtl/phase_sequencer_tb.sv), run by ``make test-rtl`` and as
       the sign-off bench ``sequencer``
     - Met. 702 checks pass in the CI run of commit 12cad34, with led_en
       low for 1, 2, 3, 4, 24, 25 and 40 ticks and for 300 ns, high for
       1 and 2 ticks, and 80 cycles of random timing.
   * - R8
     - A stopped clock left the LED lit
     - clock stopped at tick 500 of an LED window
     - breaks the function
     - led_on is the registered enable AND led_en
     - the sequencer's bench, stopped clock then led_en dropped; reset
       test at power-up, in an LED window and in track
     - Met. led_on falls with no clock edge, and no output is unknown
       after reset (CI run of commit 12cad34). The planted fault
       ``led_on_from_register`` (led_on from the register alone) is caught
       with 143 failed checks.
   * - R9
     - Mismatch budget assumed one draw per device
     - tt, 10 uA, 30 seeds with m = 4: 1.04 % against 1.0 %
     - breaks a row
     - M3 and M4 are four repeated instances each (28/4 in the first
       cut, 49/7 since D3), no m anywhere
     - transfer_sigma row, 30 fixed seeds
     - Met. Sigma 0.51 %.
   * - R10
     - Model scope could not meet 0.5 pp
     - ff, 85 C: 0.6 pp from terms the model left out
     - breaks a row
     - model step as a function of current, droop as a rate on G
     - model bench at all five corners; the planted fault
       ``m4_unit_on_vdd`` run through the model bench
     - Met. The model agrees with the transistors within 0.012 pp at all
       five corners (CI run of commit 12cad34). With the planted fault,
       the transistors give 25.04 % and the model 25.04 % at tt, against
       0.091 % and 0.093 % without it (``signoff sim`` of the model
       bench on a copy of commit c642b36 with the patch), so the fault
       moves both by the same amount.
   * - R11
     - Budgets on G did not add up
     - 1 uA, 85 C: 48 nA against 40 nA
     - margin
     - budgets recomputed at the new gm/Id
     - hold bench at 1 uA, ss and ff at 85 C, leakage read as
       CG dV(G)/dt over the hold
     - Met. 0.7 and 2.9 nA against 40 nA. Leakage into G is 6 to 8 pA
       at 85 C against 16 pA.
   * - R12
     - Damping of the track loop
     - 10 uA with Ron above 180 kohm: damping below 0.7
     - margin
     - Ron budgeted (track switch 1/0.15 um, a few kohm)
     - track bench overshoot at ss and ff
     - Met. Overshoot 0.021 % at ss and 0.017 % at ff.

2 Review of the first cut
=========================

The first cut was read at its landing, with its netlists, its CI run and
extra runs with probes on G. The following table lists the findings and
their results on the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 22 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - C1
     - n+ junctions on G set the droop
     - tt, 27 C, 10 uA: 2.53 % after 5 ms, three n+ junctions of
       0.68 pA each on G
     - margin (long holds)
     - the track switch and its dummy share their G-side diffusion, so G
       touches two drawn n+ diffusions; leakage itemised by device
     - ``make leakage``, extracted core, 5 ms at tt, 27 C and 85 C
     - Recorded in the datasheet, section 7 (commit d945797). 2.47 % at
       27 C and 4.45 % at 85 C with ngspice's default gmin, 0.16 % and
       1.67 % with gmin at 1 fS. At 27 C the junction current is gmin
       times V(G) (design notes, note 10). No row judges long holds.
   * - C2
     - IBIAS had no real source impedance
     - every bench: an ideal 50 nA source behind 10 kohm
     - bench realism
     - IBIAS through 200 Mohm and 50 fF to VDD in the shared fixture
     - every bench of both configurations
     - Met. Every binding row is met through the new fixture (CI runs
       of commits 078f7f9 and 12cad34). The static current was 227 nA
       through it, against 207 nA in the first cut, before C7.
   * - C3
     - R2's check probed a device by name
     - extracted core: the dump switch of X3 is renumbered
     - coverage once extracted
     - the probe moved to the headroom bench, which runs on the
       schematic and says so
     - ``make headroom``, schematic, tt, ss, sf and fs at 1, 5, 10 and
       11 uA
     - Met. X3 dump current in track at most 2.7e-4 nA (commit 078f7f9).
       The least saturation margin is 94.6 mV (M2, ss, 11 uA).
   * - C4
     - Ambient overload above the range
     - 50 uA of ambient for one cycle: pulse off by 0.24 to 2.7 uA
     - behaviour not stated
     - none in the circuit; the datasheet states the input range and the
       recovery, and the project's row overload_recovery holds the next
       pulse to 100 nA
     - overload bench at every corner
     - Met. Overloaded pulse off by 170 to 3928 nA, the next pulse by at
       most 16.8 nA, within 1.6 nA of the pulse before the overload (CI
       run of commit 12cad34).
   * - C5
     - Short led_en low lets the LED flash in read
     - led_en low for 1 to 3 ticks inside an LED window
     - breaks the function (logic)
     - in the sequencer, a fall of led_en ends the pulse until the next
       sample
     - the sequencer's self-checking bench, led_en low for 1, 2 and 3
       ticks
     - Met. The sequencer now clears an armed flag asynchronously on any
       low of led_en and sets it again only in track, and a second
       synchroniser ends the read phase after a low too short for the
       first. The bench counts no failure (CI run of commit 12cad34). Run on a scratch
       copy with the previous RTL, not kept, the same bench counted 64
       failures from the relit pulses, the sub-tick lows and the low with
       the clock stopped.
   * - C6
     - Track-loop stability shown only at 1 uA
     - 11 uA, where the loop is least damped
     - coverage
     - the track bench also steps from a held 10 uA to 11 uA and prints
       its overshoot
     - track bench on the extracted blocks, ss (sign-off) and ff
       (``signoff sim``)
     - Met. Overshoot 0.0018 % at ss (CI run of commit 12cad34) and
       0.0036 % at ff (``signoff sim`` at commit 078f7f9, before the
       bias change of design note 16).
   * - C7
     - Static current above its stretch limit
     - tt, zero input: 207 nA against 100 nA
     - stretch row
     - one recorded attempt at a lower-current bias: the VCASP sink at a
       quarter of IBIAS and the keep-alive at about 6 nA (design notes,
       note 16)
     - static bench; ``make headroom``; ``make crossings``
     - Met (stretch). 88.2 nA at tt against 100 nA (CI run of commit 12cad34),
       86.9 to 90.6 nA at the crossings (``make crossings`` at commit
       c642b36). Every binding row stays met, and the least saturation
       margin is 94.7 mV (headroom bench at 1 and 11 uA, design notes,
       note 16).

3 Review of the signed-off channel
==================================

The signed-off design was read at its landing, with its netlists, its
layout and extraction, and extra runs of the extracted channel with the
sequencer in the loop. Every row was met. The following table lists the
faults that no row saw, with their results on the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 22 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - D1
     - The input is starved in darkness
     - extracted channel at tt, darkness, 6 nA of keep-alive: a 1 uA
       pulse loses 17 % of its charge in a 15.5 us LED window, OUT
       carries 145 to 175 nA when read falls
     - breaks a real user's use
     - a keep-alive of about 1 uA (XKH, 1/3 pfet_01v8_lvt from VCASP,
       switched on its supply side by XKS), selected by the new input
       KEEP; the 6 nA stays as the low setting
     - rows channel_dark, channel_darkstep and keepalive_change at every
       corner; planted fault keep_select_inverted
     - Met. channel_dark at most 0.38 % (sf), channel_darkstep at most
       5.3 nA (ss) and keepalive_change at most 9.4 nA (ss) at the five
       corners (CI run of commit b87f36c). The planted fault is caught
       with 18.9 to 29.7 % on channel_dark.
   * - D2
     - The channel figure cannot see D1
     - channel and pattern benches: 100 us LED windows at 1 uA or more
       of ambient, the tail and the charge are invisible
     - coverage
     - the rows of D1, on the charge of the whole read window and on the
       pulse after the ambient falls to darkness
     - as D1
     - Met, as D1.
   * - D3
     - Mismatch is judged as a sigma alone, not on the channel
     - tt, 5 uA, 30 seeds: 126.6 nA at three sigma against 100 nA
       (extracted, before the resizing)
     - yield
     - the spread split by simulation (M3 and M4 give nearly all of the
       held spread, M1 and M2 a 14 nA gain term), then M3 and M4 at four
       49/7 units and M1 and M2 at four 20/2 units, core redrawn
     - row channel_three_sigma, 30 seeds at tt; every existing row on
       the extracted blocks
     - Met. 80.6 nA at tt, mean plus three sigma of 30 seeds
       (CI run of commit b87f36c), against 126.6 nA before the resizing.
       transfer_sigma 0.33 %, and every other row met on the extracted
       blocks (datasheet, section 4). The same 30 seeds at ss give
       106.3 nA (``signoff sim`` at commit a760e0a), which no row
       judges.
   * - D4
     - The README's main command fails on a fresh clone
     - ``make channel`` on a fresh clone stops for want of the bias GDS
     - breaks a new user's first step
     - ``make channel`` builds the RTL and the GDS it needs
     - .ci/run runs ``make channel`` on the clean checkout before any
       other build step
     - Met. ``make channel`` ran first in the CI run of commit b87f36c
       on a clean clone with an empty HOME and printed both pulses.
   * - D5
     - Records predate the last design change, and CG is taken as 7 pF
     - the leakage record took the bias and drivers from their schematics,
       and g_leak_pa read about 25 % high
     - stale figures
     - the hold bench prints the drift of G as a rate, the leakage record
       and the model take CG from their own operating point, the leakage
       record simulates the extracted bias and drivers, and every record
       writes a generated table that names its commit
     - every record's make target (datasheet, sections 5 to 11)
     - Met. Every record rerun on the design as it stands, each table
       naming its commit (commits 1bc6016 to 1ce2cd9). CG is 13.1 to
       14.3 pF from the model bench's operating points; no 7 pF is
       left.
   * - D6
     - Noise in the PPG band is not estimated
     - M3's flicker noise frozen in each sample and M4's in read reach
       OUT uncancelled
     - figure missing
     - the noise bench integrates the OUT noise from 0.5 to 10 Hz in
       track and in read, stated as an estimate from .noise
     - ``make noise``
     - Estimated. 741 pA rms in 0.5 to 10 Hz at tt and 5 uA, 693 to
       781 pA at ss and ff, an upper estimate (``make noise`` at commit
       1ce2cd9).

4 Review of the plan for darkness, yield and the pair
=====================================================

The plan for the input in darkness, the mismatch yield and the
pseudo-differential pair was reviewed by hand against the requirement.
The following table lists the findings that bear on the channel. The
finding on the pair's figures is taken up with the pair, which is not
built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 22 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - P1
     - An active input cannot be stable, accurate and frugal at once
     - a 5 mV input needs a loop gain near 40, and with 20 pF on IN a
       stable loop at 11 uA needs about 39 uA of bias
     - breaks targets
     - no active input; the keep-alive raised near 1 uA instead
     - row channel_dark at every corner
     - Met, as D1.
   * - P2
     - An active input's noise is captured in every held sample
     - 100 nA of amplifier bias: about 16 nA rms a held sample at 5 uA
     - breaks a real user's use
     - as P1; the keep-alive adds only the noise of its own current
     - ``make noise``, held noise at 5 uA within 10 % of 5.2 nA rms
     - Met. Held noise 4.18 nA rms at tt and 5 uA in the high
       setting, against 5.2 nA rms of the first design (``make noise`` at
       commit 1ce2cd9). Before the resizing it was 6.64 nA (design notes,
       note 23).
   * - P3
     - The pulse-charge target failed for a reason outside the input
     - held-ambient error of 18 nA over a 19 us read window: 2.1 % of the
       pulse
     - figure defined wrongly
     - the pulse charge is the charge over the read window less that of
       an equal window without a pulse at the same ambient, compared at
       0 and 5 uA
     - row channel_dark; known-answer tests of the charge measurement
       (tests/test_measure.py)
     - Met. The charge measure's tests pass, and channel_dark is met at
       every corner (as D1).
   * - P4
     - The plan's yield sizing left out the M1/M2 gain spread
     - M3 and M4 sized alone: 114 nA of systematic error plus three sigma
     - breaks its own goal
     - M1 and M2 enlarged four times as well, and the split of the
       spread found by simulation first
     - row channel_three_sigma
     - as D3

5 Review of the channel in darkness and at three sigma
======================================================

The channel in darkness and at three sigma was read at its landing, and
its findings were fixed as the plan's section 12 sets out. The following
table lists them. Results name the CI run of section 9 or the run that
gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 22 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - E1
     - Three sigma is judged at tt alone and fails at ss
     - 30 seeds at ss: 25.9 nA mean, 27.1 nA sigma, 106.3 nA at three
       sigma
     - yield
     - channel_three_sigma at every corner; the keep-alive line (E2), the
       support capacitor (E4), and M3 and M4 doubled once the split
       showed them to set the spread (design notes, note 35)
     - row channel_three_sigma at the five corners, 30 seeds each
     - Met. channel_three_sigma at most 87.4 nA (ss) over the five corners, 30 seeds each; 46.4 nA at ff, 62.4 nA at sf, 58.0 nA at fs and 65.1 nA at tt (CI run). The attempts at ss were 121.1 nA with the support capacitor alone and 93.5 nA with the keep-alive line (datasheet, section 4.2).
   * - E2
     - The keep-alive hangs on the cascode line
     - ss: the 10-to-11 uA step overshoots 0.77 % in the high setting
       against 0.004 % in the low one; 0.75 to 1.6 uA over the corners
     - breaks a margin, adds error
     - a keep line of its own: a 17-device sink of about 9 nA into a
       pfet diode, 10.5 pF of low-threshold decoupling, a hundred
       sources switched on their supply side; XBIAS after XCORE
     - rows track_overshoot and keepalive_current (five corners, -20 and
       85 C), channel_dark, keepalive_change, static_current
     - Met. keepalive_current 0.904 to 0.965 uA over the corners and both temperatures; track_overshoot at most 0.0157 % (ss); channel_dark at most 0.348 %; keepalive_change at most 29.5 nA (ss); static_current 98.3 nA at tt, met (stretch), and 101 nA at the ff high-RC crossing, listed (CI run; ``make crossings`` at commit a4c3e76).
   * - E3
     - The track loop's stability is not shown
     - no run of the loop's margin with about 14 pF on G
     - specification item missing
     - the loop bench, Tian's method through a replica of the track
       switch in series with a probe from X3 to G
     - row track_loop_margin (0, 1 and 11 uA, five corners);
       tests/test_loop.py on a two-pole loop with a hand-worked margin
     - Met. track_loop_margin 85.3 to 86.3 degrees at every corner and current, the least at sf and 11 uA (CI run). The two-pole test reads 66.79 degrees at 45.50 kHz, as worked by hand.
   * - E4
     - The support capacitor no longer does its job
     - 1.4 of about 14 pF on G; the 5 ms error changes by a tenth
     - the technique lost
     - sixteen 49/7 support units, sized from the held noise and more
       than half of CG, as the array's end dummies
     - row held_noise (5 uA, tt, ss, ff); ``make cap-comparison``,
       ``make leakage`` (tt and ff, both gmin), ``make noise``
     - Met. Sixteen units give 27.6 of 49.2 pF of device capacitance on G at 5 uA, tt (56 %). held_noise at most 2.53 nA (ss, CI run). The support units halve the droop against none and hold as the MIM does (``make cap-comparison`` at commit b63d5b3). The 5 ms hold at 85 C is 0.52 % and 0.16 % at tt and 0.72 % and 0.27 % at ff, default gmin and 1 fS (``make leakage`` at commit a4c3e76).
   * - E5
     - A change of KEEP is not timed to the phases
     - KEEP changed in hold or read puts 0.75 to 1.6 uA on that pulse
     - breaks a pulse
     - keep_req and keep in the sequencer, keep taken only where track
       rises; the channel benches take KEEP from it
     - the sequencer bench's keep cases; row keepalive_midread; planted
       fault keep_every_state
     - Met. The sequencer bench passes 2132 checks with no failure; keepalive_midread at most 29.5 nA (ss); keep_every_state caught at 840 to 896 nA (CI run).
   * - E6
     - The record programs repeat their netlist and provenance code
     - two netlist readers and hold decks, four commit stamps in three
       formats, sys.path edits
     - upkeep
     - scripts/netlists.py for the core netlist and hold decks,
       record_tables' one stamp, plain imports through pytest.ini and
       tests/conftest.py, the record rules in scripts/records.mk
     - the tests; ``duplicates``; ``signoff sim`` of the model bench
     - Done. The model bench at tt gives 0.0012 pp after the tidy
       (``signoff sim`` on commit 2582452 with the print fix that commit
       52de6a6 carries), as before it, and
       ``duplicates --change`` lists no pair that the tidy added.
   * - E minor
     - Datasheet unit area, KEEP_S, README
     - 196 um2 for a 49/7 unit; the KEEP_S output goes nowhere; numpy
       and pytest not named
     - upkeep
     - 343 um2; KEEP_S removed from the drivers and their layout; the
       README names both
     - reading of the files; LVS of switch_drivers
     - Done.

6 Review of the plan for the keep-alive leg, loop margin, KEEP timing and support capacitor
===========================================================================================

Section 12 of the plan was reviewed by hand before it was built. The
following table lists its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 22 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - Q1
     - A keep-alive leg turned off in the low setting restarts too slowly
     - 12.5 nA into 2 pF: 59 to 96 us to fall back, the first pulse
       about 0.5 uA off
     - breaks keepalive_change
     - the line stays biased in both settings and only the sources'
       supply side is switched; the sink takes at most 10 nA
     - rows keepalive_change and keepalive_midread at every corner;
       static_current printed
     - Met. keepalive_change and keepalive_midread at most 29.5 nA (ss); static_current 98.3 nA at tt (CI run). The line's step at a change, about 3.6 mV, is what remains (design notes, note 29).
   * - Q2
     - Restarting the 25-tick wait on a keep change shortens or drops
       LED windows
     - 40 ticks of LED-off, 16 of LED: a request at tick 22 leaves 4
       ticks of LED, at tick 31 none
     - breaks a real user's use
     - keep changes only on the tick that raises track and at the
       release of reset, the wait is never restarted, the synchroniser
       resets to 1
     - the sequencer bench: requests 1, 10 and 24 ticks before led_en
       rises, in every state, across reset, with the clock stopped, and
       toggling
     - Met. 2132 checks pass with no failure, the keep cases among them, and the reset test reports no unknown output (CI run).
   * - Q3
     - Half of CG does not bring the held noise to 3.0 nA
     - 3.06 to 3.16 nA with the keep line counted
     - misses its target
     - the support capacitor sized from the noise target, the keep line
       decoupled to about 10.5 pF
     - row held_noise at tt, ss and ff
     - Met. held_noise 2.42, 2.53 and 2.30 nA at tt, ss and ff (CI run), with the line decoupled by about 10.5 pF and sixteen support units.
   * - Q4
     - The yield budget credited the leg with 17 nA
     - about 98 nA left at ss; a device added ahead of the core redraws
       every seed
     - misses its target at ss
     - XBIAS placed after XCORE first; the five-corner row lands with
       the support capacitor and, as it turned out, with M3 and M4
       doubled
     - row channel_three_sigma at five corners
     - as E1

7 Review of the pseudo-differential pair and the macros
=======================================================

Finding P5 of section 4 was taken up with the pair, whose rows it
defined. The pair and the two macros were then read as they were built,
and the following table lists P5 with the findings of that reading.
Results name the CI run of section 9 or the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 22 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - P5
     - The pair's figures passed trivially at the corners
     - without mismatch the two channels are alike, so the flicker
       residue of the difference is near zero whatever the pair does
     - figure defined wrongly
     - the flicker figure as the change between runs with and without
       flicker, also on 30 seeds at tt, and the offset of the difference
       as a sigma figure of its own
     - rows pair_flicker, pair_flicker_three_sigma and pair_offset
     - Open. pair_flicker is met at both phases and every corner (below
       0.001 nA without mismatch), pair_offset is met at a sigma of
       25.2 nA, and pair_flicker_three_sigma is met at phase 0 (-2.8 to
       3.8 nA) and missed at phase 90 (F1).
   * - F1
     - P5's estimate left out the spread of the held copies
     - a flicker whose peak lies at the sampling edges moves OUT_A -
       OUT_B by the A to B spread of M3 against M4 (a sigma near 0.32 %
       a channel) times 2 uA; at phase 90 the 30 seeds give -21.1 to
       17.5 nA at three sigma on the drawn macro, against 10 nA
     - breaks targets
     - both flicker rows take phase 0 and phase 90; the spread falls
       with the area and length of M3 and M4, which would redraw the
       core, so the row is open after four recorded attempts
     - row pair_flicker_three_sigma; doc/attempts/pair_flicker_three_sigma.rst
     - Open. -21.1 to 17.5 nA at phase 90 in the CI run; four attempts
       recorded, the best -12.4 to 12.2 nA on the schematic with M3 and
       M4 twice as long and twice the area; the row stays in
       signoff/pending.
   * - F2
     - Channel A's input reached channel B through the shared keep line
     - A's step from darkness to 11 uA moved OUT_B by 2.86 nA at sf on
       the drawn pair (design notes, note 38), against 2 nA
     - breaks targets
     - source strips mirrored, then an lvt cascode XKC between each
       input's keep-alive sources and its IN
     - row pair_crosstalk at five corners
     - Met. 1.27 to 1.57 nA at the five corners (ss worst); IN to KL
       0.04 fF in the leaf's extraction. About 1.5 nA of A's step is left,
       most of it through VCASN into the keep line's sink (design notes,
       note 38), not isolated.
   * - F3
     - The crosstalk bench compared the first LED windows after the
       operating point
     - with A doing nothing OUT_B moved by 1.73 nA between the first two
       windows at sf, which hid part of A's effect
     - figure defined wrongly
     - two LED windows to settle, then the two that the row compares
     - tests/test_measure.py (the last two windows); row pair_crosstalk
     - Met. In the CI run's crosstalk benches the first two windows differ
       by 1.4 to 2.1 nA and windows 2 and 3 by 0.2 to 0.4 nA, a tenth a
       cycle, so the compared pair carries a few hundredths of a nA of
       settling.
   * - F4
     - The three-sigma rows judged only the upper bound of a signed
       figure
     - a lone max on a signed figure passes any negative spread; the
       schematic's flicker seeds gave -24.5 to 23.8 nA
     - gate too weak
     - channel_three_sigma within -100 and 100 nA, pair_flicker_three_sigma
       within -10 and 10 nA
     - rows channel_three_sigma and pair_flicker_three_sigma
     - Met. channel_three_sigma within -61.4 and 97.1 nA over the five
       corners (ss worst); pair_flicker_three_sigma as F1.
   * - F5
     - No pair row sees channel B's keep-alive set from the wrong line
     - B's keep-alive units gated from VCASP in place of KL pass every
       pair row on the schematic, since only B in darkness would show
       the fifth of the keep-alive that is left
     - coverage gap
     - none in this design; the planted circuit fault is core A's
       cascode line on KL, which pair_crosstalk catches
     - planted fault cascode_a_on_keep_line
     - Left open as a coverage gap; the planted fault is caught (section 8).
   * - F6
     - The straps of the macro add to the zero-input supply
     - 99.70 nA at tt on the macro against 98.27 nA on the separate
       leaves (design notes, note 41), with a stretch limit of 100 nA
     - stretch
     - none; the row is printed
     - row static_current
     - Met as a stretch row, 99.47 nA at tt.
   * - F7
     - Seen after landing: pulses after power-up miss the channel row
     - the keep line falls from near VDD through the first holds
     - behaviour not stated
     - datasheet, section 3
     - none, benches start settled
     - Stated. No wake-up time is required.

8 Planted faults
================

Each planted fault is a patch in tests/faults/ that signoff applies to a
copy of the project, whose row must then fail. The following table lists
them with the figure that caught each in the CI run of section 9.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 18 22

   * - Fault
     - Slip
     - Part
     - Row
     - Result
   * - swapped_dump_drive
     - X3's dump switch driven by the complement of read (R2), in the
       schematic and the layout
     - circuit
     - channel_pattern
     - caught, 46515 nA at tt
   * - m4_unit_on_vdd
     - one of the eight M4 units with its drain on VDD, in the schematic
       and the layout, so the held copy falls by an eighth
     - circuit, moves the model's step
     - transfer_error
     - caught, 13.6 to 13.9 % at the five corners
   * - m4_drain_on_m3
     - one M4 unit's drain drawn onto S3 in the layout alone
     - layout
     - LVS of memory_core
     - caught, XM3_1 441 um and XM4_1 343 um of width in the layout, 392 um each in the schematic
   * - led_on_from_register
     - led_on taken from the enable register alone, without the armed
       flag and the pin
     - logic
     - sequencer_failures
     - caught, 332 failed checks
   * - keep_select_inverted
     - the keep select drawn as an inverter pair like the phase drivers,
       so the bias takes the true phase of KEEP, in the schematic and
       the layout, and the high keep-alive is off in the high setting
     - circuit, darkness input
     - channel_dark
     - caught, 16.5 to 27.2 % at the five corners
   * - keep_every_state
     - keep loaded from the keep_req synchroniser at every clock edge,
       not only where track rises
     - logic, keep timing
     - keepalive_midread
     - caught, 792 to 860 nA at the five corners
   * - cascode_a_on_keep_line
     - core A's PMOS cascode line taken from the keep line KL, the bias
       block's next port after VCASP, in the pair's schematic and in the
       macro drawn from it
     - circuit, pair
     - pair_crosstalk
     - caught, 2.16 to 2.83 nA at the five corners
   * - track_strap_on_complement
     - in the pair's macro, core B's track strap carried on to the
       TRACK_B track, which shorts the two drives in the layout alone
     - layout, pair macro
     - LVS of ambient_pair
     - caught, track_s and track_b unmatched, one layout net in their place

The circuit fault that moves the model was first sought where the
architecture suggests it, in the track-switch dummy driven by the wrong
phase (TRACK in place of TRACK_B). ``signoff sim`` of the hold bench on
the schematic, on a copy of commit a5348bc with that slip, gives
-0.25 % at tt, 10 uA and 7.7 nA at ff, 1 uA, within every limit, because
the uncompensated charge of a 1/0.15 switch and its dummy is about 1 fC
on 5.3 pF. No row can catch that slip, so the dead M4 unit was planted in
its place. It moves the step that the model takes by the share of one
unit in the current (a quarter with four units, an eighth since M4 has
eight), which the transistors' error follows (R10).

9 Runs
======

The results of sections 7 and 8 come from the CI run of commit b8cf362
on a clean clone with an empty HOME and no other environment than PATH
and PDK_ROOT (.ci/run, 1473 s on 8 cores; memory_core, ambient_memory
and channel_macro SIGNOFF PASS, pair_macro SIGNOFF OPEN on the one row
of F1 that signoff/pending lists; eight planted faults caught), and from
the ``signoff sim`` runs and records that each names. The results of
sections 5 and 6 come from the CI run of commit b63d5b3 on a clean clone with an empty HOME (.ci/run, 843 s on 8 cores, both configurations SIGNOFF PASS, six planted faults caught), on the separate leaves before the macros and the keep-alive cascode, and from the
records and ``signoff sim`` runs that each names. The results of
sections 3 and 4 come from the CI run of commit b87f36c on a clean clone
with an empty HOME (.ci/run, 221 s on 8 cores, both configurations
SIGNOFF PASS, five planted faults caught), on the design before the
keep-alive line, the support capacitor's resizing and the doubling of M3
and M4. The results of
section 2 come from the CI run of commit 12cad34
on a clean clone (``signoff run`` on signoff/memory_core.toml and
signoff/ambient_memory.toml, which simulate the core, the cascode bias
and the switch drivers extracted by Magic, run the model bench, the
sequencer's bench and the OpenROAD flow, and apply the four planted
faults), from ``make crossings`` at commit c642b36, ``make headroom``
at commit 078f7f9, the headroom runs of design note 16, ``signoff sim``
of the track bench at ff at commit 078f7f9, and ``make leakage`` at
commit d945797, each named where it is used. The results of section 1 come from ``signoff sim
signoff/ambient_memory.toml`` runs of the hold, track, channel, pattern
and headroom benches on the first cut's schematic, and from ``make
test``, unless a later run is named. The headroom, crossing and ff track
runs are not part of the sign-off configuration's rows.
