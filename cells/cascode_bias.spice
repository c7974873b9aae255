* ============================================================================
* cascode_bias.spice  VCASN and VCASP from the IBIAS reference
* ============================================================================
.subckt cascode_bias IBIAS VCASN VCASP IN KEEP_B VDD VSS

* VCASN stack
* IBIAS flows into a long diode over a long triode device. The pair sits
* at a current density near that of M1C and M2C at 11 uA, so VCASN is
* about 0.1 V above their Vgs at 11 uA and 0.2 V above it at 1 uA.
XNA   IBIAS IBIAS NB VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB1  NB IBIAS NB2 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB2  NB2 IBIAS VSS VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pin filter
* The pin carries the reference's own noise and edges, so VCASN is taken
* through about 30 kohm of poly into the decoupling below.
XRF   IBIAS VCASN VSS     sky130_fd_pr__res_high_po w=0.35 l=30

* Sink for the VCASP stack
* Twelve devices in series against the three of the VCASN stack take a
* quarter of IBIAS, which brings the zero-input supply under 100 nA.
XNC   VCASP VCASN ND1 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1  ND1 VCASN ND2 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2  ND2 VCASN ND3 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3  ND3 VCASN ND4 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND4  ND4 VCASN ND5 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND5  ND5 VCASN ND6 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND6  ND6 VCASN ND7 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND7  ND7 VCASN ND8 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND8  ND8 VCASN ND9 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND9  ND9 VCASN ND10 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND10 ND10 VCASN ND11 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND11 ND11 VCASN VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCASP diode
* A regular-threshold diode in weak inversion, against the low-threshold
* cascodes, leaves M3 and M4 at least 60 mV above Vdsat at 11 uA. At a
* quarter of IBIAS it is 4 um long, so that VCASP moves by under 25 mV.
XPA   VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Keep-alive current into IN
* About 6 nA, mirrored from the VCASP diode in its own width bin, keeps
* M1 conducting at zero photocurrent. Without it IN sinks towards ground
* in darkness and the 20 pF photodiode must be recharged before the
* memory can settle.
XPK   IN VCASP VDD VDD    sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Switched keep-alive into IN
* XKS switches the supply side, on while KEEP is high, so that the gate
* of XKH stays on VCASP in both settings. A gate switch would dump the
* gate charge of XKH on VCASP at every change of setting. XKS is a
* regular-threshold 1/1 device, which drops at most 30 mV (ss) and
* leaks only picoamps when off at 85 C.
XKS   KS KEEP_B VDD VDD   sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XKH is a low-threshold 1/3 source on the regular-threshold VCASP line,
* so it runs in strong inversion (Vdsat about 0.3 to 0.45 V), where its channel
* noise is a small part of the shot noise of its current. It gives
* 0.75 uA at sf to 1.6 uA at ff. Its 3 um2 gate moves VCASP by about
* 5 mV at a change of setting.
XKH   IN VCASP KS VDD     sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decoupling
* Both lines are high-impedance at 50 and 13 nA, so MOS capacitors hold
* them against the drain steps of the cascodes at the read edges.
XCN   VSS VCASN VSS VSS   sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP   VDD VCASP VDD VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cascode_bias
