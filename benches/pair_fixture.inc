* ============================================================================
* pair_fixture.inc  The pair with its sequencer and photodiode A
* ============================================================================
.include ../cells/ambient_pair.spice
.include supplies.inc
.include sequencer_drive.inc

.param inoise=1n

* Photodiode A, cathode on VPD_A
* AMBIENT_A and PULSE_A carry the ambient and the LED pulse of A in uA.
* Photodiode B comes from pair.inc, so that the open-input bench can
* leave IN_B unconnected.
RPD_A  VPD_S VPD_A 100
CPD_A  VPD_A IN_A 20p
BPD_A  VPD_A IN_A i = {1u} * v(AMBIENT_A) + {1u} * v(PULSE_A) * v(LED) / {vdd}
IPDN_A VPD_A IN_A dc 0 trrandom(2 1u 0 {inoise} 0)

* Next stages held near 0.9 V
* The currents that they deliver into the outputs are -i(VNEXT_A) and
* -i(VNEXT_B).
VNEXT_A NEXT_A 0 0.9
RNEXT_A NEXT_A OUT_A 10k
CNEXT_A OUT_A 0 2p
VNEXT_B NEXT_B 0 0.9
RNEXT_B NEXT_B OUT_B 10k
CNEXT_B OUT_B 0 2p

XDUT VDD 0 IN_A IN_B OUT_A OUT_B IBIAS TRACK READ KEEP ambient_pair
