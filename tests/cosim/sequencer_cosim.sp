Sequencer RTL wrapper run in d_cosim
* ============================================================================
* sequencer_cosim.sp  Sequencer RTL wrapper run in d_cosim
* ============================================================================

.include ../../benches/sequencer_rtl.inc

.param vdd=1.8

* Sources
vdd    vdd    0 {vdd}
vclk   clk    0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vrst   rst_n  0 pwl(0 0 2.2u 0 2.201u {vdd})
vled   led_en 0 pulse(0 {vdd} 40u 1n 1n 100u 300u)
vkeep  keep_req 0 pwl(0 0 90u 0 90.001u {vdd})

* Sequencer and loads
xsequencer clk rst_n led_en keep_req track read led_on keep vdd sequencer_rtl
rtrack  track  0 1k
rread   read   0 1k
rled_on led_on 0 1k
rkeep   keep   0 1k

.tran 10n 300u

* First edges
.meas tran track_fall  when v(track)={vdd/2}  fall=1
.meas tran read_rise   when v(read)={vdd/2}   rise=1
.meas tran led_on_rise when v(led_on)={vdd/2} rise=1

* keep falls at the release of reset and rises with track after the LED
.meas tran keep_fall   when v(keep)={vdd/2}   fall=1
.meas tran keep_rise   when v(keep)={vdd/2}   rise=1 td=50u
.meas tran track_rise  when v(track)={vdd/2}  rise=1 td=50u

.control
set num_threads=1
.endc

.end
