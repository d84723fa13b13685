* window_trip  Static trip points of the window in the channel
* ==============================================================================
* window_trip.sp  Electrode levels at which hi and lo switch
* ==============================================================================
* The channel is idle with every input low and the electrode forced. A sweep
* 150 mV either side of mid supply finds each trip point to 0.5 mV, and a
* 1 uV sweep then places it. Each meas prints its own value, which the model
* bench reads.

.include ../design/channel.sp

* ------------------------------------------------------------------------------
* Supplies, bias and idle inputs
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u
vidle  idle 0 0

xdut vdd 0 dvdd ibias elec
+ idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle
+ hi lo channel
velec elec 0 {vdd/2}
chi hi 0 5f
clo lo 0 5f

.control
set num_threads=1

* With both arrays extracted, no DC method finds the idle channel's operating
* point at slow_cold, so the start of the op and of each sweep may come from
* a 20 us power-on transient in 10 ns steps (doc/failures.rst, note 26). The
* sweep points after it are still solved by Newton iteration from the point
* before, and a sweep that loses one stops, so the checks below fail the run.
optran 1 1 1 10n 20u 0

save v(vdd) v(dvdd) v(elec) v(hi) v(lo) v(xdut.xwin.thi) v(xdut.xwin.tlo)
op
let supply = v(vdd)
print supply
let half_vdd = v(vdd)/2
let half_dvdd = v(dvdd)/2
set half_v = "$&half_vdd"
set level_v = "$&half_dvdd"

* Upper trip point
let start = $half_v - 0.15
let stop = $half_v + 0.15
dc velec $&start $&stop 0.5m
meas dc hi_coarse find v(elec) when v(hi)=$level_v
let start = hi_coarse - 1m
let stop = hi_coarse + 1m
dc velec $&start $&stop 1u
meas dc trip_high find v(elec) when v(hi)=$level_v
meas dc tap_high find v(xdut.xwin.thi) when v(hi)=$level_v

* Lower trip point
let start = $half_v - 0.15
let stop = $half_v + 0.15
dc velec $&start $&stop 0.5m
meas dc lo_coarse find v(elec) when v(lo)=$level_v
let start = lo_coarse - 1m
let stop = lo_coarse + 1m
dc velec $&start $&stop 1u
meas dc trip_low find v(elec) when v(lo)=$level_v
meas dc tap_low find v(xdut.xwin.tlo) when v(lo)=$level_v

.endc

.end
