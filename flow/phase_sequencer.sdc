# ============================================================================
# phase_sequencer.sdc  Sequencer timing constraints
# ============================================================================
current_design phase_sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# The clock is 1 MHz in use and is timed at 10 MHz for margin.
set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# ----------------------------------------------------------------------------
# Port environment
# ----------------------------------------------------------------------------
# 1.8 V logic on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Phase and keep-alive outputs, a fifth of the period left to the receiver
set_output_delay -clock clk -max 20.0 [get_ports {track read keep}]
set_output_delay -clock clk -min  0.0 [get_ports {track read keep}]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# rst_n, led_en and keep_req are asynchronous to clk and each enters a
# two-flop synchroniser. The zero input delay only anchors them to clk.
# Each is bounded to one period, so that a change reaches the first stage
# by the next edge, and its hold checks are false.
set_input_delay -clock clk 0.0 [get_ports {rst_n led_en keep_req}]
set_max_delay $period -ignore_clock_latency -from [get_ports {rst_n led_en keep_req}]
set_false_path -hold -from [get_ports {rst_n led_en keep_req}]

# ----------------------------------------------------------------------------
# LED enable
# ----------------------------------------------------------------------------
# led_on falls with the led_en pin even with the clock stopped, so that
# path is bounded pin to pin. The LED driver is not clocked, so led_on
# carries no output budget, which would otherwise be taken off the bound.
set_output_delay -clock clk 0.0 [get_ports led_on]
set_max_delay 5.0 -from [get_ports led_en] -to [get_ports led_on]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
