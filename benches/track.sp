* track: settling of the memory after an input step
* ============================================================================
* track.sp  Track settling to 0.5 % and loop overshoot
* ============================================================================
.include fixture.inc

.param vdd=1.8 istart=10u ilevel=1u twindow=100u
.param tpreset=30u tstep=41u tread=9u

* Photocurrent
* The cell first holds istart, then the input steps to ilevel with a 1 us
* edge as the track window opens.
IPD    VPD IN pwl(0 {istart} {tstep} {istart} {tstep+1u} {ilevel})

* Preset sample, then the track window under test
VTRACK TRACK_S 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+1n} 0 {tstep} 0 {tstep+1n} {vdd}
+                    {tstep+twindow} {vdd} {tstep+twindow+1n} 0)
VREAD  READ_S 0 pwl(0 0 {tpreset+1u} 0 {tpreset+1u+1n} {vdd} {tstep-1u} {vdd} {tstep-1u+1n} 0
+                   {tstep+twindow+1u} 0 {tstep+twindow+1u+1n} {vdd}
+                   {tstep+twindow+1u+tread} {vdd} {tstep+twindow+1u+tread+1n} 0)
VKEEP  KEEP_S 0 {keep*vdd}

.tran 10n {tstep+100u+tread+4u} 0 100n

.control
set wr_singlescale
set wr_vecnames
save i(VNEXT) v(xdut.track_s) v(xdut.read_s) v(xdut.xcore.g)

* Windows from a held 10 uA and from a held zero
foreach held 10 0
  set group = from{$held}u
  alterparam istart={$held}u
  foreach window 1u 2u 3u 4u 5u 6u 8u 10u 12u 15u 20u 25u 30u 40u 100u
    alterparam twindow=$window
    reset
    run
    let track = v(xdut.track_s)
    let read = v(xdut.read_s)
    let iout = -i(VNEXT)
    let g = v(xdut.xcore.g)
    set name = track_{$group}_{$window}.dat
    wrdata $name track read iout g
  end
end

* Step from a held 10 uA to 11 uA
* A small step shows the loop's own damping where it is least damped, which
* the slewing of a large step would hide.
alterparam istart=10u
alterparam ilevel=11u
alterparam twindow=100u
reset
run
let track = v(xdut.track_s)
let read = v(xdut.read_s)
let iout = -i(VNEXT)
let g = v(xdut.xcore.g)
wrdata track_to11u_100u.dat track read iout g
.endc
.end
