* keepalive_midread: pulses around keep-alive requests in the middle of read
* ============================================================================
* keepalive_midread.sp  Keep-alive requests in the middle of two read windows
* ============================================================================
.include channel.inc

.param vdd=1.8 keep=0
.csparam keep_level={vdd}

* 1 uA of ambient, where the low setting serves and a keep-alive step on a
* pulse would show in full
VAMB   AMBIENT 0 1
VLEDEN LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                     180u 0 180.005u {vdd} 280u {vdd} 280.005u 0
+                     320u 0 320.005u {vdd} 420u {vdd} 420.005u 0)

.tran 10n 430u 0 100n

.control
set wr_singlescale
set wr_vecnames
save i(VNEXT) v(LED_ON) v(READ_S) v(KEEP_REQ) v(KEEP)

* Requests in read
* keep_req rises in the middle of the first read window and falls in the
* middle of the second. Each pulse must keep the setting that it was
* sampled with, and the next pulse must be sampled with the new one.
alter @VKEEPREQ[pwl] = [ 0 0 92u 0 92.005u $&keep_level 232u $&keep_level 232.005u 0 ]
run
let led_on = v(LED_ON)
let read = v(READ_S)
let iout = -i(VNEXT)
let keep_req = v(KEEP_REQ)
let keep = v(KEEP)
wrdata pulse.dat led_on read iout keep_req keep
.endc
.end
