* ============================================================================
* pair.inc  The pair with both photodiodes
* ============================================================================
.include pair_fixture.inc

* Photodiode B, cathode on VPD_B
RPD_B  VPD_S VPD_B 100
CPD_B  VPD_B IN_B 20p
BPD_B  VPD_B IN_B i = {1u} * v(AMBIENT_B) + {1u} * v(PULSE_B) * v(LED) / {vdd}
IPDN_B VPD_B IN_B dc 0 trrandom(2 1u 0 {inoise} 0)
