* noise: noise estimate from .noise in track and in read
* ============================================================================
* noise.sp  Sampled and read-phase noise estimate from .noise
* ============================================================================
.include fixture.inc

.param vdd=1.8 iin=10u

IPD    VPD IN dc {iin} ac 1
VTRACK TRACK_S 0 {vdd}
VREAD  READ_S 0 0
VKEEP  KEEP_S 0 {keep*vdd}

* Hold of G for the read phase
* ngspice's .noise runs about a DC point, where a floating G has no
* voltage. In read a source holds G at its tracked value through a
* 1e12 H inductor, a short at DC, so the junction leakage on G can't pull
* it off, and with CG it resonates near 0.04 Hz, below the PPG band. A
* resistor in its place drops the leakage, which is volts through 1 Tohm
* at ff and 85 C. RHOLD opens the branch in track.
VHOLD  HOLD 0 0
RHOLD  HOLD HOLD_L 1e15 noisy=0
LHOLD  HOLD_L xdut.xcore.g 1e12

.csparam iin={iin}

.control
* Each analysis opens a new plot, so the figures that later steps use are
* carried in shell variables.

* Track point and gm of M3
op
set vdd = "$&const.vdd"
set iin = "$&const.iin"
set g_track = "$&v(xdut.xcore.g)"
alter IPD dc = 1.01 * $iin
op
let gm_us = 1e6 * 0.01 * $iin / ($g_track - v(xdut.xcore.g))
set gm_us = "$&gm_us"
alter IPD dc = $iin
print gm_us

* Noise sampled on G
* The switch freezes the whole band of G at the sampling edge. Below
* 1 kHz, the noise of M2 and M3 is nearly the same at the sample and in
* the LED window 1 ms later, so it is left out of the sampled figure.
noise v(xdut.xcore.g) IPD dec 20 1k 10g
let g_noise_uv = 1e6 * onoise_total
let held_noise_na = 1e-3 * $gm_us * g_noise_uv
print g_noise_uv held_noise_na

* Held noise folded into the PPG band
* Each LED window subtracts one held sample, so at 100 samples a second
* the white held noise spreads over 0 to 50 Hz, and 9.5 Hz of that falls
* in 0.5 to 10 Hz. Beside it, the photodiode's own shot noise at iin in
* the same band.
let held_band_noise_pa = 1e3 * held_noise_na * sqrt(9.5 / 50)
let shot_band_pa = 1e12 * sqrt(2 * 1.602e-19 * $iin * 9.5)
print held_band_noise_pa shot_band_pa

* Noise on G in the PPG band
* Each sample freezes the noise of G, so its low-frequency part goes from
* sample to sample into the held current.
noise v(xdut.xcore.g) IPD dec 20 0.5 10
let g_band_noise_uv = 1e6 * onoise_total
set g_band_noise_uv = "$&g_band_noise_uv"
print g_band_noise_uv

* Read phase
* The next stage's own 10 kohm is made noiseless, and OUT's current is
* its voltage over 10 kohm, within 1 % up to 1 MHz.
alter VTRACK dc = 0
alter VREAD dc = $vdd
alter RNEXT noisy = 0

* Hold point of G in read
alter VHOLD dc = $g_track
alter RHOLD resistance = 1
op
set g_read = "$&v(xdut.xcore.g)"
set out_current = "$&i(VNEXT)"
let read_g_error_mv = 1e3 * ($g_read - $g_track)
print read_g_error_mv

* gm of M4 from G to OUT, with G 2 mV lower
alter VHOLD dc = $g_track - 2m
op
let m4_gm_us = 1e6 * abs(i(VNEXT) - $out_current) / abs(v(xdut.xcore.g) - $g_read)
set m4_gm_us = "$&m4_gm_us"
print m4_gm_us
alter VHOLD dc = $g_track
op
noise v(OUT) IPD dec 1 100 100k
setplot previous
let out_density_pa = 1e12 * onoise_spectrum / 10k
let out_100hz_pa = out_density_pa[0]
let out_1khz_pa = out_density_pa[1]
let out_10khz_pa = out_density_pa[2]
let out_100khz_pa = out_density_pa[3]
print out_100hz_pa out_1khz_pa out_10khz_pa out_100khz_pa
noise v(OUT) IPD dec 20 10 1meg
let out_noise_na = 1e9 * onoise_total / 10k
print out_noise_na

* PPG band at OUT
* ngspice has no periodic noise analysis, so the two phases are summed as
* uncorrelated. The input mirror's low-frequency noise enters both and in
* the circuit largely cancels, so the sum is an upper estimate.
noise v(OUT) IPD dec 20 0.5 10
let read_band_noise_pa = 1e12 * onoise_total / 10k
let track_band_noise_pa = $m4_gm_us * $g_band_noise_uv
let band_noise_pa = sqrt(track_band_noise_pa^2 + read_band_noise_pa^2)
print track_band_noise_pa read_band_noise_pa band_noise_pa
.endc
.end
