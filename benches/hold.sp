* hold: transfer error and supply current after one hold
* ============================================================================
* hold.sp  Held-current transfer error and supply current
* ============================================================================
.include fixture.inc

.param vdd=1.8 iin=10u thold=100u
.param tsample=30u tcycle=25u

IPD    VPD IN {iin}
VTRACK TRACK_S 0 pwl(0 {vdd} {tsample} {vdd} {tsample+1n} 0 {tsample+thold+1u} 0 {tsample+thold+1u+1n} {vdd})
VREAD  READ_S 0 pwl(0 0 {tsample+1u} 0 {tsample+1u+1n} {vdd} {tsample+thold} {vdd} {tsample+thold+1n} 0)
VKEEP  KEEP_S 0 {keep*vdd}

.csparam iin={iin} thold={thold} tcycle={tcycle}

.tran 10n {tsample+thold+2u} 0 200n

.control
save i(VNEXT) i(VDD) v(xdut.track_s) v(xdut.xcore.g)
run
let half_vdd = const.vdd / 2

* Sampling edge
meas tran edge when v(xdut.track_s)=$&half_vdd fall=1
let from_t = edge + thold - 2u
let to_t = edge + thold

* Held current
meas tran iout_mean avg i(VNEXT) from=$&from_t to=$&to_t
let error_signed_pct = -100 * iout_mean / iin
let error_pct = abs(error_signed_pct)
let error_na = 1e9 * abs(iout_mean)
print error_pct error_signed_pct error_na

* Supply over one track and hold cycle
let cycle_start = edge - tcycle
meas tran idd_mean avg i(VDD) from=$&cycle_start to=$&to_t
let supply_ua = -1e6 * idd_mean
print supply_ua

* Drift of G over the hold
* The drift is printed as a rate. The programs that need the leakage
* current take CG from their own operating point of the same netlist.
let settled_t = edge + 5u
meas tran g_start find v(xdut.xcore.g) at=$&settled_t
meas tran g_end find v(xdut.xcore.g) at=$&to_t
let g_drift_uv_ms = 1e3 * (g_end - g_start) / (to_t - settled_t)
print g_drift_uv_ms
.endc
.end
