* ============================================================================
* fixture.inc  Supplies, photodiode, next stage and the IP
* ============================================================================
.include ../cells/ambient_memory.spice

* Supply and bias reference
* IBIAS comes from the 50 nA output of the reference's PMOS mirror, with
* its output resistance and drain capacitance, through 10 kohm and 1 pF of
* wiring.
VDD    VDD 0 {vdd}
IBIAS  VDD IBIAS_S 50n
ROBIAS VDD IBIAS_S 200meg
COBIAS IBIAS_S VDD 50f
RBIAS  IBIAS_S IBIAS 10k
CBIAS  IBIAS 0 1p

* Photodiode, cathode on VPD
* The benches add their photocurrent from VPD into IN.
VPD    VPD_S 0 1.8
RPD    VPD_S VPD 100
CPD    VPD IN 20p

* Next stage held near 0.9 V
* The current that it delivers into OUT is -i(VNEXT).
VNEXT  NEXT 0 0.9
RNEXT  NEXT OUT 10k
CNEXT  OUT 0 2p

* Phase controls through 1 kohm
RTRACK TRACK_S TRACK 1k
RREAD  READ_S READ 1k

* Keep-alive setting through 1 kohm
* High unless a bench sets keep=0. The block benches drive KEEP_S from a
* source and the channel benches from the sequencer's keep output.
.param keep=1
RKEEP  KEEP_S KEEP 1k

XDUT VDD 0 IN OUT IBIAS TRACK READ KEEP ambient_memory

* Parameters for the control blocks
* .csparam copies each into the const plot, where a node of the same name
* (VDD) would hide it, so control blocks read it as const.vdd.
.csparam vdd={vdd}
