* ============================================================================
* channel.inc  Sequencer, clock, LED and photocurrent of the channel
* ============================================================================
.include fixture.inc
.include sequencer_drive.inc

.param ipulse=1u inoise=1n

* Photocurrent
* AMBIENT carries the ambient photocurrent in uA. The shot noise is a
* seeded 1 nA rms sequence at 1 us steps, sized from 2qI over 0.5 MHz.
BPD    VPD IN i = {1u} * v(AMBIENT) + {ipulse} * v(LED) / {vdd}
IPDN   VPD IN dc 0 trrandom(2 1u 0 {inoise} 0)
