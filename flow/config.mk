# ============================================================================
# config.mk  ORFS design configuration of the phase sequencer
# ============================================================================
FLOW_SOURCE   := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = phase_sequencer
export PLATFORM    = sky130hd

# Sources
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/phase_sequencer.sv
export SDC_FILE           = $(FLOW_SOURCE)/phase_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Set the synthesis target here, in ps, because ORFS reads it from the
# SDC only where the period is a literal number.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Corners
# Every repair step sees both Liberty corners, so setup is repaired at the
# slow one and hold at the fast one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
