* channel_darkstep: pulse after the ambient falls from 5 uA to darkness
* ============================================================================
* channel_darkstep.sp  LED pulse after a step of the ambient to zero
* ============================================================================
.include channel.inc

.param vdd=1.8

* Ambient falls with a 1 us edge once read has fallen after the first pulse
VAMB   AMBIENT 0 pwl(0 5 150u 5 151u 0)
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
