* ============================================================================
* sequencer_drive.inc  Sequencer with its clock, reset and LED driver
* ============================================================================
.include sequencer_rtl.inc

* Clock and reset through their own source impedance
VCLK   CLK_S 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
RCLK   CLK_S CLK 1k
VRST   RST_S 0 pwl(0 0 2.2u 0 2.205u {vdd})
RRST   RST_S RST_N 1k
RLED   LED_EN_S LED_EN 1k

* Keep-alive request through 1 kohm
* High unless a bench sets keep=0. The sequencer's keep output drives
* KEEP_S, so KEEP changes only as track rises.
VKEEPREQ KEEP_REQ_S 0 {keep*vdd}
RKEEPREQ KEEP_REQ_S KEEP_REQ 1k

XSEQ CLK RST_N LED_EN KEEP_REQ TRACK_S READ_S LED_ON KEEP_S VDD sequencer_rtl

* LED driver with 1 us edges
ALED   LED_ON LED slew_led
.model slew_led slew(rise_slope={vdd/1u} fall_slope={vdd/1u})
