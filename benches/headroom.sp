* headroom: operating margins in track and read, on the schematic
* ============================================================================
* headroom.sp  Saturation margins, G, VCASP and read-switch drop
* ============================================================================
.include fixture.inc

.param vdd=1.8 iin=11u
.param tsample=30u

IPD    VPD IN {iin}
VTRACK TRACK_S 0 pwl(0 {vdd} {tsample} {vdd} {tsample+1n} 0)
VREAD  READ_S 0 pwl(0 0 {tsample+1u} 0 {tsample+1u+1n} {vdd})
VKEEP  KEEP_S 0 {keep*vdd}

.tran 10n 42u 0 200n

.control
save v(xdut.xcore.g) v(xdut.vcasp) v(xdut.vcasn) v(xdut.xcore.xoutput.y) v(OUT) v(xdut.xcore.dump)
* Saturation margins
* A margin is |Vds| - |Vdsat| of the first unit of each device.
save @m.xdut.xcore.xinput.xm1_1.msky130_fd_pr__nfet_01v8[vds]
save @m.xdut.xcore.xinput.xm2_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xinput.xm2_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xinput.xm2c_1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xinput.xm2c_1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xcore.xmemory.xm3_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xmemory.xm3_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xmemory.xm3c_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xmemory.xm3c_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xoutput.xm4_1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xoutput.xm4_1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xdut.xcore.xoutput.xm4c_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xoutput.xm4c_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xmemory.xsx.msky130_fd_pr__nfet_01v8_lvt[id]
run

* X3 dump switch in track
* The switch must carry no signal while M3 tracks. Its device probe needs
* the schematic, since extraction renumbers devices.
meas tran dump_track avg @m.xdut.xcore.xmemory.xsx.msky130_fd_pr__nfet_01v8_lvt[id] from=5u to=29u
let x3_dump_track_na = 1e9 * abs(dump_track)
print x3_dump_track_na

meas tran m2_vds_track find @m.xdut.xcore.xinput.xm2_1.msky130_fd_pr__nfet_01v8[vds] at=29u
meas tran m2_vdsat_track find @m.xdut.xcore.xinput.xm2_1.msky130_fd_pr__nfet_01v8[vdsat] at=29u
let m2_margin_track_mv = 1000 * (abs(m2_vds_track) - abs(m2_vdsat_track))
meas tran m2_vds_read find @m.xdut.xcore.xinput.xm2_1.msky130_fd_pr__nfet_01v8[vds] at=40u
meas tran m2_vdsat_read find @m.xdut.xcore.xinput.xm2_1.msky130_fd_pr__nfet_01v8[vdsat] at=40u
let m2_margin_read_mv = 1000 * (abs(m2_vds_read) - abs(m2_vdsat_read))
print m2_margin_track_mv m2_margin_read_mv

meas tran m2c_vds_track find @m.xdut.xcore.xinput.xm2c_1.msky130_fd_pr__nfet_01v8[vds] at=29u
meas tran m2c_vdsat_track find @m.xdut.xcore.xinput.xm2c_1.msky130_fd_pr__nfet_01v8[vdsat] at=29u
let m2c_margin_track_mv = 1000 * (abs(m2c_vds_track) - abs(m2c_vdsat_track))
meas tran m2c_vds_read find @m.xdut.xcore.xinput.xm2c_1.msky130_fd_pr__nfet_01v8[vds] at=40u
meas tran m2c_vdsat_read find @m.xdut.xcore.xinput.xm2c_1.msky130_fd_pr__nfet_01v8[vdsat] at=40u
let m2c_margin_read_mv = 1000 * (abs(m2c_vds_read) - abs(m2c_vdsat_read))
print m2c_margin_track_mv m2c_margin_read_mv

meas tran m3_vds_track find @m.xdut.xcore.xmemory.xm3_1.msky130_fd_pr__pfet_01v8[vds] at=29u
meas tran m3_vdsat_track find @m.xdut.xcore.xmemory.xm3_1.msky130_fd_pr__pfet_01v8[vdsat] at=29u
let m3_margin_track_mv = 1000 * (abs(m3_vds_track) - abs(m3_vdsat_track))
meas tran m3_vds_read find @m.xdut.xcore.xmemory.xm3_1.msky130_fd_pr__pfet_01v8[vds] at=40u
meas tran m3_vdsat_read find @m.xdut.xcore.xmemory.xm3_1.msky130_fd_pr__pfet_01v8[vdsat] at=40u
let m3_margin_read_mv = 1000 * (abs(m3_vds_read) - abs(m3_vdsat_read))
print m3_margin_track_mv m3_margin_read_mv

meas tran m3c_vds_track find @m.xdut.xcore.xmemory.xm3c_1.msky130_fd_pr__pfet_01v8_lvt[vds] at=29u
meas tran m3c_vdsat_track find @m.xdut.xcore.xmemory.xm3c_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=29u
let m3c_margin_track_mv = 1000 * (abs(m3c_vds_track) - abs(m3c_vdsat_track))
meas tran m3c_vds_read find @m.xdut.xcore.xmemory.xm3c_1.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran m3c_vdsat_read find @m.xdut.xcore.xmemory.xm3c_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
let m3c_margin_read_mv = 1000 * (abs(m3c_vds_read) - abs(m3c_vdsat_read))
print m3c_margin_track_mv m3c_margin_read_mv

meas tran m4_vds_track find @m.xdut.xcore.xoutput.xm4_1.msky130_fd_pr__pfet_01v8[vds] at=29u
meas tran m4_vdsat_track find @m.xdut.xcore.xoutput.xm4_1.msky130_fd_pr__pfet_01v8[vdsat] at=29u
let m4_margin_track_mv = 1000 * (abs(m4_vds_track) - abs(m4_vdsat_track))
meas tran m4_vds_read find @m.xdut.xcore.xoutput.xm4_1.msky130_fd_pr__pfet_01v8[vds] at=40u
meas tran m4_vdsat_read find @m.xdut.xcore.xoutput.xm4_1.msky130_fd_pr__pfet_01v8[vdsat] at=40u
let m4_margin_read_mv = 1000 * (abs(m4_vds_read) - abs(m4_vdsat_read))
print m4_margin_track_mv m4_margin_read_mv

meas tran m4c_vds_track find @m.xdut.xcore.xoutput.xm4c_1.msky130_fd_pr__pfet_01v8_lvt[vds] at=29u
meas tran m4c_vdsat_track find @m.xdut.xcore.xoutput.xm4c_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=29u
let m4c_margin_track_mv = 1000 * (abs(m4c_vds_track) - abs(m4c_vdsat_track))
meas tran m4c_vds_read find @m.xdut.xcore.xoutput.xm4c_1.msky130_fd_pr__pfet_01v8_lvt[vds] at=40u
meas tran m4c_vdsat_read find @m.xdut.xcore.xoutput.xm4c_1.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=40u
let m4c_margin_read_mv = 1000 * (abs(m4c_vds_read) - abs(m4c_vdsat_read))
print m4c_margin_track_mv m4c_margin_read_mv
* M1 against M2
meas tran m1_vds_track find @m.xdut.xcore.xinput.xm1_1.msky130_fd_pr__nfet_01v8[vds] at=29u
meas tran m1_vds_read find @m.xdut.xcore.xinput.xm1_1.msky130_fd_pr__nfet_01v8[vds] at=40u
let m1_m2_vds_track_mv = 1000 * (m1_vds_track - m2_vds_track)
let m1_m2_vds_read_mv = 1000 * (m1_vds_read - m2_vds_read)
print m1_m2_vds_track_mv m1_m2_vds_read_mv

* Nodes
meas tran g_track find v(xdut.xcore.g) at=29u
meas tran vcasp_track find v(xdut.vcasp) at=29u
meas tran vcasn_track find v(xdut.vcasn) at=29u
meas tran dump_read find v(xdut.xcore.dump) at=40u
meas tran y_read find v(xdut.xcore.xoutput.y) at=40u
meas tran out_read find v(OUT) at=40u
let read_switch_drop_mv = 1000 * (y_read - out_read)
print read_switch_drop_mv
.endc
.end
