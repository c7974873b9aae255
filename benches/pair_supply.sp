* pair_supply: supply current of the pair with both inputs at 10 uA
* ============================================================================
* pair_supply.sp  Mean VDD current over one LED cycle at 10 uA
* ============================================================================
.include pair.inc

.param vdd=1.8

VAMB_A   AMBIENT_A 0 10
VAMB_B   AMBIENT_B 0 10
VPULSE_A PULSE_A 0 0
VPULSE_B PULSE_B 0 0
VLEDEN   LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                       180u 0 180.005u {vdd} 280u {vdd} 280.005u 0)

.tran 10n 290u 0 100n

* One cycle, from the end of one LED window to the end of the next
.control
save i(VDD) v(LED_ON)
run
let half_vdd = const.vdd / 2
meas tran cycle_start when v(LED_ON)=$&half_vdd fall=1
meas tran cycle_stop when v(LED_ON)=$&half_vdd fall=2
meas tran idd_mean avg i(VDD) from=$&cycle_start to=$&cycle_stop
let supply_ua = -1e6 * idd_mean
print supply_ua
.endc
.end
