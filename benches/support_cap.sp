* support_cap: gate capacitance on G at the track point, on the schematic
* ============================================================================
* support_cap.sp  Gate capacitance of the support units, M3 and M4 in track
* ============================================================================
.include fixture.inc

.param vdd=1.8 iin=10u

* Track phase held
IPD    VPD IN {iin}
VTRACK TRACK_S 0 {vdd}
VREAD  READ_S 0 0
VKEEP  KEEP_S 0 {keep*vdd}

* Replica of one support device
* Its gate follows G through a unity VCVS with a 1 V AC source in series,
* so its AC gate current gives the whole gate capacitance, overlap
* included, as a check on the cgg probes.
EREP   GREP_S 0 xdut.xcore.g 0 1
VREP   GREP_S GREP dc 0 ac 1
XREP   VDD GREP VDD VDD sky130_fd_pr__pfet_01v8 w=49 l=7 ad=14.21 as=14.21 pd=98.58 ps=98.58

.control
op
let vsg_mv = 1000 * (v(VDD) - v(xdut.xcore.g))
print vsg_mv

* Device probes
* Each needs the schematic, since extraction renumbers devices.
let support_cgg_ff = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let support_cgg_ff = support_cgg_ff + 1e15 * @m.xdut.xcore.xmemory.xcs_{$unit}.msky130_fd_pr__pfet_01v8[cgg]
end
print support_cgg_ff

let m3_cgg_ff = 0
let m4_cgg_ff = 0
foreach unit 1 2 3 4 5 6 7 8
  let m3_cgg_ff = m3_cgg_ff + 1e15 * @m.xdut.xcore.xmemory.xm3_{$unit}.msky130_fd_pr__pfet_01v8[cgg]
  let m4_cgg_ff = m4_cgg_ff + 1e15 * @m.xdut.xcore.xoutput.xm4_{$unit}.msky130_fd_pr__pfet_01v8[cgg]
end
print m3_cgg_ff m4_cgg_ff

* Replica check
ac lin 1 1k 1k
let replica_ac_ff = 1e15 * imag(-i(VREP)) / (2 * pi * 1k)
print replica_ac_ff
.endc
.end
