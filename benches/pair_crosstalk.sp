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

* Channel A is dark without a pulse in the first three LED windows, and
* steps to astep uA of ambient with an apulse uA pulse once read has
* fallen after the third. B holds 5 uA with no pulse throughout. The
* first two windows let the keep line, whose time constant is near 60 us,
* settle from the operating point, so the last two differ by what A does.
.param astep=11 apulse=1
VAMB_A   AMBIENT_A 0 pwl(0 0 430u 0 431u {astep})
VPULSE_A PULSE_A 0 pwl(0 0 430u 0 431u {apulse})
VAMB_B   AMBIENT_B 0 5
VPULSE_B PULSE_B 0 0
VLEDEN   LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                       180u 0 180.005u {vdd} 280u {vdd} 280.005u 0
+                       320u 0 320.005u {vdd} 420u {vdd} 420.005u 0
+                       460u 0 460.005u {vdd} 560u {vdd} 560.005u 0)

.tran 10n 570u 0 100n

.include pair_record.inc
.end
