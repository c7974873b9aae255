* rejection: one LED pulse through the channel over a sine on 5 uA of ambient
* ============================================================================
* rejection.sp  One LED pulse over a sine on 5 uA of ambient light
* ============================================================================
.include channel.inc

.param vdd=1.8
.param amplitude=2 frequency=100 phase=0

* Ambient in uA
* The sine's phase is given at 42.5 us, the sampling edge of the first LED
* cycle of the channel bench, so the source takes it back to zero time.
VAMB   AMBIENT 0 sin(5 {amplitude} {frequency} 0 0 {phase - 360 * frequency * 42.5u})
VLEDEN LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0)

.tran 10n 150u 0 100n

.control
set wr_singlescale
set wr_vecnames
save i(VNEXT) v(LED_ON) v(READ_S) v(TRACK_S)
run
let led_on = v(LED_ON)
let read = v(READ_S)
let track = v(TRACK_S)
let iout = -i(VNEXT)
wrdata pulse.dat led_on read track iout
.endc
.end
