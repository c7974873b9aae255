* ============================================================================
* ambient_pair.spice  Pseudo-differential pair of ambient memories, top
* ============================================================================
.include cascode_bias.spice
.include keepalive_source.spice
.include switch_drivers.spice
.include memory_core.spice

.subckt ambient_pair VDD VSS IN_A IN_B OUT_A OUT_B IBIAS TRACK READ KEEP
* The cores are placed first because mismatch draws follow the netlist
* order, so a change of the shared blocks leaves the cores' draws as they
* are.
XCORE_A  IN_A OUT_A VCASN VCASP TRACK_S TRACK_B READ_S READ_B VDD VSS memory_core
XCORE_B  IN_B OUT_B VCASN VCASP TRACK_S TRACK_B READ_S READ_B VDD VSS memory_core

* Shared lines
* One bias serves both cores, and each input has its own copy of the
* keep-alive sources on the one keep line, so IBIAS is not doubled.
XBIAS    IBIAS VCASN VCASP KL VDD VSS cascode_bias
XKEEP_A  IN_A KL VCASP KEEP_B VDD keepalive_source
XKEEP_B  IN_B KL VCASP KEEP_B VDD keepalive_source

* One set of drivers opens both track switches at the same edge.
XDRIVERS TRACK READ KEEP TRACK_S TRACK_B READ_S READ_B KEEP_B VDD VSS switch_drivers
.ends ambient_pair
