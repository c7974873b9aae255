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

VPAR_IIN   PAR_IIN 0 {iin}
VPAR_THOLD PAR_THOLD 0 {thold}
VPAR_CYCLE PAR_CYCLE 0 {tcycle}

.tran 10n {tsample+thold+2u} 0 200n

.control
save i(VNEXT) i(VDD) v(xdut.track_s) v(xdut.xcore.g) v(PAR_VDD) v(PAR_IIN) v(PAR_THOLD) v(PAR_CYCLE)
run
let half_vdd = v(PAR_VDD)[0] / 2
let iin = v(PAR_IIN)[0]
let thold = v(PAR_THOLD)[0]
let tcycle = v(PAR_CYCLE)[0]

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

* Leakage into G over the hold
* CG of 7 pF converts the drift of G into the leakage current.
let settled_t = edge + 5u
meas tran g_start find v(xdut.xcore.g) at=$&settled_t
meas tran g_end find v(xdut.xcore.g) at=$&to_t
let g_leak_pa = 1e12 * 7p * (g_end - g_start) / (to_t - settled_t)
print g_leak_pa
.endc
.end
