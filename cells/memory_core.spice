* ============================================================================
* memory_core.spice  Input mirror, memory cell and output stage
* ============================================================================
.include input_mirror.spice
.include memory_cell.spice
.include output_stage.spice

.subckt memory_core IN OUT VCASN VCASP TRACK TRACK_B READ READ_B VDD VSS
XINPUT  IN X3 OUT VCASN READ READ_B VDD VSS input_mirror
XMEMORY G X3 DUMP VCASP TRACK TRACK_B READ VDD VSS memory_cell
XOUTPUT G OUT DUMP VCASP READ READ_B VDD VSS output_stage
.ends memory_core
