* pair_flicker: equal pulses over 5 uA of ambient, then under lamp flicker
* ============================================================================
* pair_flicker.sp  Window means of the pair without and with flicker
* ============================================================================
.include pair.inc

.param vdd=1.8 flicker=2 onset=290u crossing=440u phase=0

* The shot noise is left out, because the steady and flickering windows
* take different samples of it, which gave a residue of 2.5 nA that the
* flicker did not cause in a run at tt without mismatch.
.param inoise=0

* Ambient of both photodiodes
* The ambient holds 5 uA over the first two LED windows, and the 100 Hz
* flicker starts in the track window before the third. At phase 0 it
* crosses 5 uA rising at 440 us, between the third and fourth LED
* windows, so the ambient moves at its fastest (1.26 nA/us) over both
* holds, which is where the pair cancels the drift of each output. At
* phase 90 its peak lies there instead, so both windows sample about
* 7 uA, which is where the spread of the two held copies shows.
BAMB_A   AMBIENT_A 0 v = 5 + {flicker} * sin(2 * pi * 100 * (time - {crossing}) + {phase} * pi / 180) * (time > {onset})
BAMB_B   AMBIENT_B 0 v = 5 + {flicker} * sin(2 * pi * 100 * (time - {crossing}) + {phase} * pi / 180) * (time > {onset})
VPULSE_A PULSE_A 0 1
VPULSE_B PULSE_B 0 1
VLEDEN   LED_EN_S 0 pwl(0 0 40u 0 40.005u {vdd} 140u {vdd} 140.005u 0
+                       180u 0 180.005u {vdd} 280u {vdd} 280.005u 0
+                       320u 0 320.005u {vdd} 420u {vdd} 420.005u 0
+                       460u 0 460.005u {vdd} 560u {vdd} 560.005u 0)

.tran 10n 570u 0 100n

.include pair_record.inc
.end
