* ============================================================================
* pair_record.inc  One transient of the pair, both outputs recorded
* ============================================================================
.control
set wr_singlescale
set wr_vecnames
save i(VNEXT_A) i(VNEXT_B) v(LED_ON) v(READ_S) v(AMBIENT_A)
run
let led_on = v(LED_ON)
let read = v(READ_S)
let iout_a = -i(VNEXT_A)
let iout_b = -i(VNEXT_B)
let ambient_a = v(AMBIENT_A) * 1e-6
wrdata pulse.dat led_on read iout_a iout_b ambient_a
.endc
