* static_items: zero-input supply current by branch, on the schematic
* ============================================================================
* static_items.sp  Supply current by branch at zero input in track
* ============================================================================
.include fixture.inc

.param vdd=1.8

* Low keep-alive setting, as for the static row
.param keep=0

* Dark photodiode in track
IPD    VPD IN 1p
VTRACK TRACK_S 0 {vdd}
VREAD  READ_S 0 0
VKEEP  KEEP_S 0 {keep*vdd}

.control
op
let supply_na = -1e9 * i(VDD)

* Device probes
* Each needs the schematic, since extraction renumbers devices.
let vcasn_na = 1e9 * @m.xdut.xbias.xna.msky130_fd_pr__nfet_01v8[id]
let vcasp_na = 1e9 * @m.xdut.xbias.xpa.msky130_fd_pr__pfet_01v8[id]
let keep_alive_na = 1e9 * @m.xdut.xkeep.xpk.msky130_fd_pr__pfet_01v8[id]
let keep_line_na = 1e9 * @m.xdut.xbias.xnk1.msky130_fd_pr__nfet_01v8[id]
let m3_na = 0
let m4_na = 0
foreach unit 1 2 3 4 5 6 7 8
  let m3_na = m3_na + 1e9 * @m.xdut.xcore.xmemory.xm3_{$unit}.msky130_fd_pr__pfet_01v8[id]
  let m4_na = m4_na + 1e9 * @m.xdut.xcore.xoutput.xm4_{$unit}.msky130_fd_pr__pfet_01v8[id]
end
let drivers_na = 1e9 * (@m.xdut.xdrivers.xtb_p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdrivers.xts_p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdrivers.xrb_p.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xdrivers.xrs_p.msky130_fd_pr__pfet_01v8[id])
let rest_na = supply_na - vcasn_na - vcasp_na - keep_alive_na - keep_line_na - m3_na - m4_na - drivers_na
print supply_na vcasn_na vcasp_na keep_alive_na keep_line_na m3_na m4_na drivers_na rest_na
.endc
.end
