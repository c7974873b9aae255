* ============================================================================
* input_mirror.spice  Cascoded NMOS input mirror with D2 steering
* ============================================================================
.subckt input_mirror IN X3 OUT VCASN READ READ_B VDD VSS

* Input diode
* 80/2 in four units keeps M1 in weak inversion up to 12 uA, so the
* cascode stack under G needs only about 0.1 V per device. The 160 um2
* of each device holds the pulse-gain spread of M1 and M2 near 8 nA.
XM1_1  N1 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_2  N1 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_3  N1 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1_4  N1 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1C_1 IN VCASN N1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1C_2 IN VCASN N1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Copy
* M2 and M2C repeat M1 and M1C, so both drains sit at VCASN - Vgs.
XM2_1  N2 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_2  N2 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_3  N2 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2_4  N2 IN VSS VSS   sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2C_1 D2 VCASN N2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2C_2 D2 VCASN N2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Write switch, D2 to X3
* Low-threshold pair, since X3 spans 0.3 to 1.05 V over the corners.
XSWN   D2 READ_B X3 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSWP   D2 READ X3 VDD   sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Read switch, D2 to OUT
XSRN   D2 READ OUT VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSRP   D2 READ_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends input_mirror
