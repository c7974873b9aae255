# ============================================================================
# report.tcl  Routed sequencer timed at one Liberty corner
# ============================================================================
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc flow/phase_sequencer.sdc
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# Worst slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Unrouted nets
# The flow's own check, which names each unrouted net in an ODB-0232 warning
puts "design is routed [design_is_routed -verbose]"
