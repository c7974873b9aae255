* ============================================================================
* memory_cell.spice  PMOS memory transistor with support MOS capacitor
* ============================================================================
.subckt memory_cell G X3 DUMP VCASP TRACK TRACK_B READ VDD VSS

* Memory transistor
* Eight repeated 49/7 units (2744 um2), gm/Id near 16 at 10 uA. With four
* units the channel's pulse error at ss spread by 33 nA sigma over 30
* seeds, 121 nA at three sigma, and eight bring it to 26 nA and 95 nA.
* Units are separate instances so that each draws its own threshold.
XM3_1  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM3_2  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM3_3  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM3_4  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM3_5  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM3_6  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM3_7  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM3_8  S3 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58

* Cascode
* Low threshold so that VCASP stays above 0.3 V at 1.62 V and -20 C.
XM3C_1 X3 VCASP S3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Support capacitor
* Same device and length as M3, so it sits at the Vsg of a device of its
* own threshold and stays inverted whenever M3 conducts. Sixteen 49/7
* units (5488 um2) give 28 of the 47 pF on G at 5 uA and tt (59 %), so the
* support stays above half of CG with M3 and M4 doubled, and the held
* noise at 5 uA stays near 2.6 nA rms. The units are also the array's end
* dummies, two pairs at each end of both rows.
XCS_1  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_2  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_3  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_4  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_5  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_6  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_7  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_8  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_9  VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_10 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_11 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_12 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_13 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_14 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_15 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XCS_16 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58

* Track switch and dummy
* The half-size dummy, shorted on G and driven by TRACK_B, takes back the
* channel charge that the switch leaves on G at the sampling edge.
XST    X3 TRACK G VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD    G TRACK_B G VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Dump switch of X3
* Closes with READ so that M3 keeps conducting, into DUMP, while M4 reads.
XSX    X3 READ DUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends memory_cell
