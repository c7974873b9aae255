* ============================================================================
* supplies.inc  Supplies, bias reference and phase inputs
* ============================================================================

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

* Photodiode cathode supply
* Each photodiode takes VPD_S through its own 100 ohm.
VPD    VPD_S 0 1.8

* Phase controls through 1 kohm
RTRACK TRACK_S TRACK 1k
RREAD  READ_S READ 1k

* Keep-alive setting through 1 kohm
* High unless a bench sets keep=0. The block benches drive KEEP_S from a
* source and the channel benches from the sequencer's keep output.
.param keep=1
RKEEP  KEEP_S KEEP 1k

* Parameters for the control blocks
* .csparam copies each into the const plot, where a node of the same name
* (VDD) would hide it, so control blocks read it as const.vdd.
.csparam vdd={vdd}
