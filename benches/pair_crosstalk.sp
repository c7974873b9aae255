* pair_crosstalk: OUT_B while channel A goes from darkness to 11 uA
* ============================================================================
* pair_crosstalk.sp  B holds 5 uA while A steps from darkness to 11 uA
* ============================================================================
.include pair.inc

.param vdd=1.8

* The shot noise is left out, because each LED window takes its own
* sample of it, which moved OUT_B's window mean by up to 0.7 nA in a run
* at tt, a third of the row's limit.
.param inoise=0

* Channel A is dark without a pulse in the first LED window, and steps to
* 11 uA with a 1 uA pulse once read has fallen after it. B holds 5 uA
* with no pulse throughout.
VAMB_A   AMBIENT_A 0 pwl(0 0 150u 0 151u 11)
VPULSE_A PULSE_A 0 pwl(0 0 150u 0 151u 1)
VAMB_B   AMBIENT_B 0 5
VPULSE_B PULSE_B 0 0
VLEDEN   LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                       180u 0 180.005u {vdd} 280u {vdd} 280.005u 0)

.tran 10n 290u 0 100n

.include pair_record.inc
.end
