* ============================================================================
* ambient_memory.spice  Ambient-light cancellation current memory, top
* ============================================================================
.include cascode_bias.spice
.include keepalive_source.spice
.include switch_drivers.spice
.include memory_core.spice

.subckt ambient_memory VDD VSS IN OUT IBIAS TRACK READ KEEP
* The core is placed first because mismatch draws follow the netlist
* order, so a change of the bias or drivers leaves the core's draws as
* they are.
XCORE    IN OUT VCASN VCASP TRACK_S TRACK_B READ_S READ_B VDD VSS memory_core
XBIAS    IBIAS VCASN VCASP KL VDD VSS cascode_bias
XKEEP    IN KL VCASP KEEP_B VDD keepalive_source
XDRIVERS TRACK READ KEEP TRACK_S TRACK_B READ_S READ_B KEEP_B VDD VSS switch_drivers
.ends ambient_memory
