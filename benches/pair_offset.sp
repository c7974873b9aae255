* pair_offset: window mean of OUT_A - OUT_B at equal ambients and pulses
* ============================================================================
* pair_offset.sp  Equal 1 uA pulses over 5 uA of ambient on both inputs
* ============================================================================
.include pair.inc

.param vdd=1.8

VAMB_A   AMBIENT_A 0 5
VAMB_B   AMBIENT_B 0 5
VPULSE_A PULSE_A 0 1
VPULSE_B PULSE_B 0 1
VLEDEN   LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0)

.tran 10n 150u 0 100n

.include pair_record.inc
.end
