* ============================================================================
* switch_drivers.spice  Inverter drivers for the phase switches
* ============================================================================
.subckt switch_drivers TRACK READ KEEP TRACK_S TRACK_B READ_S READ_B KEEP_B VDD VSS

* The PMOS are 0.35 um long because a 0.15 um device that is off leaks
* 26 to 52 nA at ff and 85 C. Half the outputs are low at any time.

* Track phase
XTB_N TRACK_B TRACK VSS VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB_P TRACK_B TRACK VDD VDD   sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTS_N TRACK_S TRACK_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTS_P TRACK_S TRACK_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Read phase
XRB_N READ_B READ VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB_P READ_B READ VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS_N READ_S READ_B VSS VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRS_P READ_S READ_B VDD VDD   sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Keep-alive setting
* The bias's supply switch takes the complement alone.
XKB_N KEEP_B KEEP VSS VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB_P KEEP_B KEEP VDD VDD     sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends switch_drivers
