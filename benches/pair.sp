* pair: LED pulses on both channels over unequal ambients
* ============================================================================
* pair.sp  Pulses of 1 and 0.5 uA over 2 and 9 uA of ambient
* ============================================================================
.include pair.inc

.param vdd=1.8

VAMB_A   AMBIENT_A 0 2
VAMB_B   AMBIENT_B 0 9
VPULSE_A PULSE_A 0 1
VPULSE_B PULSE_B 0 0.5
VLEDEN   LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                       180u 0 180.005u {vdd} 280u {vdd} 280.005u 0)

.tran 10n 290u 0 100n

.include pair_record.inc
.end
