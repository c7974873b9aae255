* channel: LED pulse through the whole channel over 5 uA of ambient
* ============================================================================
* channel.sp  Two LED pulses over 5 uA of ambient light
* ============================================================================
.include channel.inc

.param vdd=1.8

VAMB   AMBIENT 0 5
VLEDEN LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                     180u 0 180.005u {vdd} 280u {vdd} 280.005u 0)

.tran 10n 290u 0 100n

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
