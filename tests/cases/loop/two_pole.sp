* two_pole: loop of known return ratio behind the loop bench's probe
* ============================================================================
* two_pole.sp  Two-pole loop with a hand-worked phase margin
* ============================================================================
* T(f) = 50 / ((1 + jf/1 kHz) (1 + jf/100 kHz)). The first pole is gm1 R1 C1
* (gain 100), and the second is C2 against R2 and RIN in parallel, which
* also halve the gain, so the forward side loads the return side as the
* switch and G do in the memory. |T| = 1 at 45.50 kHz, where the phase
* margin is 180 - atan(45.5) - atan(0.455) = 66.79 degrees.
.param vinject=1 iinject=0

* Forward side
RIN    FORWARD 0 1meg
G1     N1 0 FORWARD 0 100u
R1     N1 0 1meg
C1     N1 0 159.155p

* Return side
E2     N2 0 N1 0 1
R2     N2 RETURN 1meg
C2     RETURN 0 3.18310p

* Probe, as in the loop bench
VPROBE RETURN FORWARD dc 0 ac {vinject}
IPROBE 0 RETURN dc 0 ac {iinject}

* Injection runs of the loop bench
.include ../../../benches/loop_injection.inc
.end
