* ============================================================================
* ambient_memory.spice  Ambient-light cancellation current memory, top
* ============================================================================
.include cascode_bias.spice
.include switch_drivers.spice
.include memory_core.spice

.subckt ambient_memory VDD VSS IN OUT IBIAS TRACK READ KEEP
XBIAS    IBIAS VCASN VCASP IN KEEP_B VDD VSS cascode_bias
XDRIVERS TRACK READ KEEP TRACK_S TRACK_B READ_S READ_B KEEP_S KEEP_B VDD VSS switch_drivers
XCORE    IN OUT VCASN VCASP TRACK_S TRACK_B READ_S READ_B VDD VSS memory_core
.ends ambient_memory
