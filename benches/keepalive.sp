* keepalive: current of the high keep-alive into IN
* ============================================================================
* keepalive.sp  High keep-alive current at the channel's IN voltages
* ============================================================================
.include fixture.inc

.param vdd=1.8

* Photocurrent and track phase
IPD    VPD IN dc 0
VTRACK TRACK_S 0 {vdd}
VREAD  READ_S 0 0
VKEEP  KEEP_S 0 {keep*vdd}

* Hold of IN
* The sources' current depends on their drain, so it is taken at the
* voltage that IN settles to in the channel. The bias block has no port
* of its own in the top cell, so IN is first left to settle at each
* photocurrent and then held there by VHOLD. M1 then keeps its current,
* and the change of VHOLD's current between the two settings is exactly
* the high keep-alive. RHOLD opens the branch while IN settles.
VHOLD  HOLD 0 0
RHOLD  HOLD IN 1e15

.control
set vdd = "$&const.vdd"
let currents = vector(4)
let in_mv = vector(4)
let index = 0

* Darkness to the top of the input range
foreach level 0 1e-6 5e-6 11e-6
  alter IPD dc = $level
  alter VKEEP dc = $vdd
  alter RHOLD resistance = 1e15
  op
  let vin = v(IN)
  set vin = "$&vin"
  alter VHOLD dc = $vin
  alter RHOLD resistance = 1
  op
  let high = i(VHOLD)
  set high = "$&high"
  alter VKEEP dc = 0
  op
  let currents[index] = 1e6 * ($high - i(VHOLD))
  let in_mv[index] = 1e3 * $vin
  let index = index + 1
end
print in_mv currents

* Worst level
* The row bounds the current on both sides, so the level furthest from
* the middle of 0.7 to 1.3 uA is printed.
let current_min_ua = vecmin(currents)
let current_max_ua = vecmax(currents)
if abs(current_max_ua - 1) > abs(current_min_ua - 1)
  let current_ua = current_max_ua
else
  let current_ua = current_min_ua
end
print current_min_ua current_max_ua current_ua
.endc
.end
