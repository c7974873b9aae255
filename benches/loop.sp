* loop: return ratio of the track loop by Tian's method
* ============================================================================
* loop.sp  Track loop gain and phase margin, two .ac injections
* ============================================================================
.include fixture.inc

.param vdd=1.8 iin=1u
.param vinject=1 iinject=0

* Write phase with the track switch open
* The real switch stays on X3 and G with its junctions and its drive, and
* the replica below closes the loop in its place.
IPD    VPD IN {iin}
VTRACK TRACK_S 0 0
VREAD  READ_S 0 0
VKEEP  KEEP_S 0 {keep*vdd}

* Replica of the track switch, gate at the track level
XREPLICA xdut.xcore.x3 VDD RETURN 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

* Probe, return side to G
* VPROBE injects a voltage in series and IPROBE a current into the return
* side. Each run sets one of them to 1 and the other to 0.
VPROBE RETURN xdut.xcore.g dc 0 ac {vinject}
IPROBE 0 RETURN dc 0 ac {iinject}

.csparam iin={iin}

.control
set wr_singlescale
set wr_vecnames
save v(RETURN) v(xdut.xcore.g) i(VPROBE)

* Voltage injection
alterparam vinject=1
alterparam iinject=0
reset
ac dec 40 10 10g
let return_re = real(v(RETURN))
let return_im = imag(v(RETURN))
let forward_re = real(v(xdut.xcore.g))
let forward_im = imag(v(xdut.xcore.g))
wrdata loop_voltage.dat return_re return_im forward_re forward_im

* Current injection
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 10 10g
let probe_re = real(i(VPROBE))
let probe_im = imag(i(VPROBE))
wrdata loop_current.dat probe_re probe_im
.endc
.end
