* ============================================================================
* fixture.inc  Supplies, photodiode, next stage and the IP
* ============================================================================
.include ../cells/ambient_memory.spice
.include supplies.inc

* Photodiode, cathode on VPD
* The benches add their photocurrent from VPD into IN.
RPD    VPD_S VPD 100
CPD    VPD IN 20p

* Next stage held near 0.9 V
* The current that it delivers into OUT is -i(VNEXT).
VNEXT  NEXT 0 0.9
RNEXT  NEXT OUT 10k
CNEXT  OUT 0 2p

XDUT VDD 0 IN OUT IBIAS TRACK READ KEEP ambient_memory
