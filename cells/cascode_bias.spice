* ============================================================================
* cascode_bias.spice  Cascode lines and keep line from IBIAS
* ============================================================================
.subckt cascode_bias IBIAS VCASN VCASP KL VDD VSS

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

* Keep line sink
* Seventeen devices in series against the three of the VCASN stack take
* 9.0 to 9.6 nA of IBIAS over the corners, under the 10 nA that the
* static current can spare.
XNK1  KL VCASN NK1 VSS      sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK2  NK1 VCASN NK2 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK3  NK2 VCASN NK3 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK4  NK3 VCASN NK4 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK5  NK4 VCASN NK5 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK6  NK5 VCASN NK6 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK7  NK6 VCASN NK7 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK8  NK7 VCASN NK8 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK9  NK8 VCASN NK9 VSS     sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK10 NK9 VCASN NK10 VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK11 NK10 VCASN NK11 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK12 NK11 VCASN NK12 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK13 NK12 VCASN NK13 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK14 NK13 VCASN NK14 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK15 NK14 VCASN NK15 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK16 NK15 VCASN NK16 VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK17 NK16 VCASN VSS VSS    sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Keep line diode
* One unit of the high keep-alive sources, so that they carry a hundred
* times the sink's current. Its 0.84 um2 of gate puts the threshold
* mismatch at about 10 % of the keep-alive (one sigma, estimated).
XKD   KL KL VDD VDD       sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Keep line decoupling
* About 10.5 pF keeps the line's noise under 0.5 nA rms in a sample held
* at 5 uA. The line sits at the weak-inversion Vsg of a regular device,
* where a regular MOS capacitor gives a third of its oxide capacitance,
* so the capacitors are low-threshold devices, twelve 10/12.5 units that
* fill the width of the sources in the drawn cell.
XCK1  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK2  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK3  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK4  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK5  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK6  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK7  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK8  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK9  VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK10 VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK11 VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCK12 VDD KL VDD VDD      sky130_fd_pr__pfet_01v8_lvt w=10 l=12.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cascode line decoupling
* Both lines are high-impedance at 50 and 13 nA, so MOS capacitors hold
* them against the drain steps of the cascodes at the read edges.
XCN   VSS VCASN VSS VSS   sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP   VDD VCASP VDD VDD   sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends cascode_bias
