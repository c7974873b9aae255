* pattern: LED pulses over an ambient pattern of 1, 5, 2 and 4 uA
* ============================================================================
* pattern.sp  Four LED pulses over a stepping ambient
* ============================================================================
.include channel.inc

.param vdd=1.8

* Ambient steps with 1 us edges once read has fallen in each LED-off window
VAMB   AMBIENT 0 pwl(0 1 150u 1 151u 5 290u 5 291u 2 430u 2 431u 4)
VLEDEN LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                     180u 0 180.005u {vdd} 280u {vdd} 280.005u 0
+                     320u 0 320.005u {vdd} 420u {vdd} 420.005u 0
+                     460u 0 460.005u {vdd} 560u {vdd} 560.005u 0)

.tran 10n 570u 0 100n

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
