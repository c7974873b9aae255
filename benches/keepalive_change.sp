* keepalive_change: pulses after the keep-alive setting goes high and back
* ============================================================================
* keepalive_change.sp  LED pulses around two changes of keep-alive setting
* ============================================================================
.include channel.inc

.param vdd=1.8 keep=0
.csparam keep_level={vdd}

* 1 uA of ambient, the least at which the low setting is meant to serve,
* where the input is slowest to follow the change of keep-alive current
VAMB   AMBIENT 0 1
VLEDEN LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                     180u 0 180.005u {vdd} 280u {vdd} 280.005u 0
+                     320u 0 320.005u {vdd} 420u {vdd} 420.005u 0)

.tran 10n 430u 0 100n

.control
set wr_singlescale
set wr_vecnames
save i(VNEXT) v(LED_ON) v(READ_S) v(KEEP_REQ) v(KEEP) v(xdut.vcasp) v(xdut.vcasn)

* Setting changes
* keep_req goes high and then low 1 us after the first and second LED
* windows end, as a user would change it between cycles. That is ahead of
* the rise of track that takes it, 5.5 us after led_en falls. The source
* in channel.inc holds a level alone, so its waveform is replaced here.
alter @VKEEPREQ[pwl] = [ 0 0 141u 0 141.005u $&keep_level 281u $&keep_level 281.005u 0 ]
run
let led_on = v(LED_ON)
let read = v(READ_S)
let iout = -i(VNEXT)
let keep_req = v(KEEP_REQ)
let keep = v(KEEP)
let vcasp = v(xdut.vcasp)
let vcasn = v(xdut.vcasn)
wrdata pulse.dat led_on read iout keep_req keep vcasp vcasn
.endc
.end
