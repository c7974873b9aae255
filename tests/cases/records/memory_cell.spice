.subckt memory_cell G X3 DUMP VCASP TRACK TRACK_B READ VDD VSS
XM3A  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2 as=2 pd=14.6 ps=14.6
* Support capacitor
XCS1  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCS2  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

XSW   G TRACK X3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends memory_cell
