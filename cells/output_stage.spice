* ============================================================================
* output_stage.spice  PMOS output copy, read switch and dump
* ============================================================================
.subckt output_stage G OUT DUMP VCASP READ READ_B VDD VSS

* Output transistor
* Repeats the eight M3 units, so that the pair shares Vsg and Vsd.
XM4_1  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM4_2  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM4_3  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM4_4  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM4_5  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM4_6  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM4_7  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58
XM4_8  S4 G VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58

* Cascode
XM4C_1 Y VCASP S4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Read switch, Y to OUT
XSRN   Y READ OUT VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRP   Y READ_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dump switch of Y
* Closes with write (READ_B), so that M4 never leaves saturation.
XSY    Y READ_B DUMP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dump diode
* Wide low-threshold diode keeps DUMP under 0.5 V at 11 uA, so that the
* NMOS dump switches stay fully on.
XMD_1  DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD_2  DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD_3  DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD_4  DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends output_stage
