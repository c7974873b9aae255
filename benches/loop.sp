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
* side. Each run sets one of them to 1 and the other to 0. VFORWARD only
* names G as the forward side for the shared injection runs.
VPROBE RETURN FORWARD dc 0 ac {vinject}
IPROBE 0 RETURN dc 0 ac {iinject}
VFORWARD FORWARD xdut.xcore.g 0

.csparam iin={iin}

.include loop_injection.inc
.end
