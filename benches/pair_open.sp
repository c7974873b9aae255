* pair_open: channel A's pulses with IN_B left unconnected
* ============================================================================
* pair_open.sp  Pulses on A over 5 uA of ambient, no photodiode on IN_B
* ============================================================================
.include pair_fixture.inc

.param vdd=1.8

VAMB_A   AMBIENT_A 0 5
VPULSE_A PULSE_A 0 1
VLEDEN   LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                       180u 0 180.005u {vdd} 280u {vdd} 280.005u 0)

.tran 10n 290u 0 100n

.include pair_record.inc
.end
