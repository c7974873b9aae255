=================================================
Ambient memory: design review results
=================================================

1 Review
========

The plan was reviewed before design work against the requirement alone.
Each finding below has a failing case worked through the plan, the fix
that the design now carries, and the run that covers it. A result names
the run that gave it. Every figure here is from the schematic with
estimated wire loads, because the core is not drawn yet.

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
       and 129 mV (M4C), each at least 50 mV.
   * - R2
     - Dump switch of X3 driven by the wrong phase
     - any corner in track: G tied to DUMP, half the input stored
     - breaks the function
     - X3's dump closes with read, Y's dump with write
     - hold bench at tt, 1 and 10 uA, with the X3 dump current in track;
       planted fault ``swapped_dump_drive`` on channel_pattern
     - Met. Transfer error 0.08 % at 10 uA, 27 C. X3 dump current in
       track below 0.001 nA at every corner. The planted fault is caught
       with 30080 nA on channel_pattern (CI run of commit 176ee60).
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
     - Icarus test tests/rtl/phase_sequencer_tb.sv (make test-rtl)
     - Met. 175 checks pass, with led_en low for 1, 2, 3, 4, 24, 25 and
       40 ticks and high for 1 and 2 ticks.
   * - R8
     - A stopped clock left the LED lit
     - clock stopped at tick 500 of an LED window
     - breaks the function
     - led_on is the registered enable AND led_en
     - Icarus test, stopped clock then led_en dropped
     - Met. led_on falls with no clock edge, and no output is unknown
       after reset.
   * - R9
     - Mismatch budget assumed one draw per device
     - tt, 10 uA, 30 seeds with m = 4: 1.04 % against 1.0 %
     - breaks a row
     - M3 and M4 are four repeated 28/4 instances, no m anywhere
     - transfer_sigma row, 30 fixed seeds
     - Met. Sigma 0.51 %.
   * - R10
     - Model scope could not meet 0.5 pp
     - ff, 85 C: 0.6 pp from terms the model left out
     - breaks a row
     - model step as a function of current, droop as a rate on G
     - model bench at all five corners
     - Not yet run. The model is not built.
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

2 Runs
======

The results above come from ``signoff sim signoff/ambient_memory.toml``
runs of the hold, track, channel, pattern and headroom benches on the
schematic, and from ``make test``. The headroom and the ff track runs are
not part of the sign-off configuration's rows.
