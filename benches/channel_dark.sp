* channel_dark: pulse charge in darkness against that at 5 uA of ambient
* ============================================================================
* channel_dark.sp  Pulse charge of 16-tick LED windows in darkness
* ============================================================================
.include channel.inc

.param vdd=1.8

* Pulses and noise
* Icarus can't be loaded again after a reset, so the runs with and without
* a pulse are cycles of one run. The pulse is switched per cycle, and the
* shot noise is left out because it would not cancel between cycles.
.param ipulse=0 inoise=0 ilight=1u
BPULSE VPD IN i = {ilight} * v(LED) / {vdd} * v(PULSE_ON)
VPULSE PULSE_ON 0 pwl(0 0 90u 0 91u 1 190u 1 191u 0 270u 0 271u 1)

* Darkness for three cycles, then 5 uA, each step once read has fallen
VAMB   AMBIENT 0 pwl(0 0 190u 0 191u 5)
VLEDEN LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 56u {vdd} 56.005u 0
+                     100u 0 100.005u {vdd} 116u {vdd} 116.005u 0
+                     160u 0 160.005u {vdd} 176u {vdd} 176.005u 0
+                     220u 0 220.005u {vdd} 236u {vdd} 236.005u 0
+                     280u 0 280.005u {vdd} 296u {vdd} 296.005u 0
+                     340u 0 340.005u {vdd} 356u {vdd} 356.005u 0)

.tran 10n 370u 0 100n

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
