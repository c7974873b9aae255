* static: supply current with no photocurrent
* ============================================================================
* static.sp  Supply current at zero input over one cycle
* ============================================================================
.include fixture.inc

.param vdd=1.8 thold=100u

* Low keep-alive setting
* The static stretch row is judged in the low setting, because the
* keep-alive of the high setting and its copies in M3 and M4 draw about
* 3 uA by design.
.param keep=0
.param tsample=30u tcycle=25u

* Dark photodiode
* A 1 pA source stands for the photodiode's own dark current.
IPD    VPD IN 1p
VTRACK TRACK_S 0 pwl(0 {vdd} {tsample} {vdd} {tsample+1n} 0 {tsample+thold+1u} 0 {tsample+thold+1u+1n} {vdd})
VREAD  READ_S 0 pwl(0 0 {tsample+1u} 0 {tsample+1u+1n} {vdd} {tsample+thold} {vdd} {tsample+thold+1n} 0)
VKEEP  KEEP_S 0 {keep*vdd}

.tran 10n {tsample+thold+2u} 0 200n

* Mean over one track and hold cycle
.meas tran idd_mean avg i(VDD) from={tsample-tcycle} to={tsample+thold+1u}
.meas tran supply_na param='-1e9 * idd_mean'
.end
