* overload: one LED cycle over 50 uA of ambient, between cycles at 5 uA
* ============================================================================
* overload.sp  Recovery from an ambient overload of one cycle
* ============================================================================
.include channel.inc

.param vdd=1.8

* Ambient steps with 1 us edges once read has fallen in each LED-off window
VAMB   AMBIENT 0 pwl(0 5 150u 5 151u 50 290u 50 291u 5)
VLEDEN LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                     180u 0 180.005u {vdd} 280u {vdd} 280.005u 0
+                     320u 0 320.005u {vdd} 420u {vdd} 420.005u 0)

.tran 10n 430u 0 100n

.control
set wr_singlescale
set wr_vecnames
save i(VNEXT) v(LED_ON) v(READ_S)
run
let led_on = v(LED_ON)
let read = v(READ_S)
let iout = -i(VNEXT)
wrdata pulse.dat led_on read iout
.endc
.end
