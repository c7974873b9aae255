* ============================================================================
* sequencer_rtl.inc  Sequencer RTL in d_cosim under Icarus
* ============================================================================
* Logic levels come from the global parameter vdd, because a .model line can
* take an expression but not a node voltage. The vdd pin is left unconnected
* inside.

.subckt sequencer_rtl clk rst_n led_en keep_req track read led_on keep vdd

* Input thresholds
ainputs [clk rst_n led_en keep_req] [clk_d rst_n_d led_en_d keep_req_d] sequencer_inputs
.model sequencer_inputs adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                                   rise_delay=100p fall_delay=100p)

* Sequencer RTL
* The sign-off tool replaces $ROOT and links the .vvp into the run folder,
* because ngspice lowers the case of the sim_args path.
alogic [clk_d rst_n_d led_en_d keep_req_d] [track_d read_d led_on_d keep_n_d] sequencer_logic
.model sequencer_logic d_cosim (simulation="ivlng"
+                               sim_args=["$ROOT/build/rtl/phase_sequencer.vvp"]
+                               delay=1n)

* Output drivers
* keep arrives inverted from the harness, and its driver swaps the levels.
aoutputs [track_d read_d led_on_d] [track read led_on] sequencer_outputs
.model sequencer_outputs dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                    input_load=1f t_rise=1n t_fall=1n)
akeep    [keep_n_d] [keep] keep_output
.model keep_output dac_bridge (out_low={vdd} out_high=0 out_undef={vdd/2}
+                              input_load=1f t_rise=1n t_fall=1n)

.ends sequencer_rtl
