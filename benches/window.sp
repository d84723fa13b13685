window bench: thresholds, supply current, recovery and noise of the electrode window

* ==============================================================================
* window.sp  Testbench of the electrode window comparator
* ==============================================================================

.include ../design/window.sp

* static trip points, replaced by the swept ones before the transient
.param thi_found = {vdd*28/55}
.param tlo_found = {vdd*27/55}

* supplies and bias
vvdd   vdd   0 {vdd}
vdvdd  dvdd  0 {dvdd}
ibhi   ibhi  0 2u
iblo   iblo  0 2u

* electrode, driven through its series resistance
* Slow ramps (0.1 mV/us) give the thresholds. Each 50 us excursion then returns
* to vdd/2 + 5 mV, or to 1 mV past the static trip point of the comparator that
* the excursion drove the other way.
velec  drive 0 dc {vdd/2} ac 1 pwl(
+    0u    {vdd/2}
+   20u    {vdd/2}
+  520u    {vdd/2+50m}
+ 1520u    {vdd/2-50m}
+ 1540u    {vdd/2}
+ 1560u    {vdd/2}
+ 1560.2u  0.7
+ 1610.2u  0.7
+ 1610.4u  {vdd/2+5m}
+ 1660u    {vdd/2+5m}
+ 1660.2u  {vdd-0.7}
+ 1710.2u  {vdd-0.7}
+ 1710.4u  {vdd/2+5m}
+ 1760u    {vdd/2+5m}
+ 1760.2u  0.7
+ 1810.2u  0.7
+ 1810.4u  {thi_found+1m}
+ 1860u    {thi_found+1m}
+ 1860.2u  {vdd-0.7}
+ 1910.2u  {vdd-0.7}
+ 1910.4u  {tlo_found-1m}
+ 1960u    {tlo_found-1m} )
relec  drive elec 5k

* logic inputs
chi    hi    0 10f
clo    lo    0 10f

xwin   elec ibhi iblo hi lo dvdd vdd 0 window

.control
set num_threads=1
* The noise analysis needs the Sparse 1.3 solver, not KLU.
option sparse

* ------------------------------------------------------------------------------
* Static trip points and offsets
* ------------------------------------------------------------------------------
* A coarse sweep and then a 1 uV sweep place each trip point well inside the
* linear range of its comparator, which the noise run needs.
save v(vdd) v(drive) v(xwin.thi) v(xwin.tlo) v(xwin.outhi) v(xwin.outlo)
op
let half = v(vdd)/2
let thi_nom = v(vdd)*28/55
let tlo_nom = v(vdd)*27/55
set half_v = "$&half"
set thi_nom_v = "$&thi_nom"
set tlo_nom_v = "$&tlo_nom"

let start = $thi_nom_v - 10m
let stop = $thi_nom_v + 10m
dc velec $&start $&stop 0.1m
meas dc hi_coarse find v(drive) when v(xwin.outhi)=$half_v
let start = hi_coarse - 0.2m
let stop = hi_coarse + 0.2m
dc velec $&start $&stop 1u
meas dc hi_static find v(drive) when v(xwin.outhi)=$half_v
meas dc hi_tap find v(xwin.thi) when v(xwin.outhi)=$half_v
let thi_dc_mv = (hi_static - $half_v)*1000
let os_hi_mv = (hi_static - hi_tap)*1000
set hi_found = "$&hi_static"
print thi_dc_mv os_hi_mv

let start = $tlo_nom_v - 10m
let stop = $tlo_nom_v + 10m
dc velec $&start $&stop 0.1m
meas dc lo_coarse find v(drive) when v(xwin.outlo)=$half_v
let start = lo_coarse - 0.2m
let stop = lo_coarse + 0.2m
dc velec $&start $&stop 1u
meas dc lo_static find v(drive) when v(xwin.outlo)=$half_v
meas dc lo_tap find v(xwin.tlo) when v(xwin.outlo)=$half_v
let tlo_dc_mv = (lo_static - $half_v)*1000
let os_lo_mv = (lo_tap - lo_static)*1000
set lo_found = "$&lo_static"
print tlo_dc_mv os_lo_mv

* ------------------------------------------------------------------------------
* Noise at the hi trip point
* ------------------------------------------------------------------------------
* The output noise is referred to the input by the low-frequency gain, which
* weights it by the comparator's own response. 10 Hz to 100 MHz.
* The operating point right at the trip point needs more iterations than
* the default allows.
delete all
alter velec dc = $hi_found
option itl1=1000
noise v(xwin.outhi) velec dec 10 10 100meg
set total_v = "$&onoise_total"
setplot previous
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
let noise_uv = $total_v/gain_lf*1e6
print noise_uv

* ------------------------------------------------------------------------------
* Ramps, supply current and recovery
* ------------------------------------------------------------------------------
alterparam thi_found = $hi_found
alterparam tlo_found = $lo_found
reset
delete all
save v(elec) v(hi) v(lo) v(dvdd) i(vvdd)
tran 0.2u 1960u 0 1u
let trip = v(dvdd)[0]/2

meas tran elec_hi find v(elec) when v(hi)=$&trip rise=1 from=20u to=520u
meas tran elec_lo find v(elec) when v(lo)=$&trip rise=1 from=520u to=1520u
let thi_mv = (elec_hi - $half_v)*1000
let tlo_mv = (elec_lo - $half_v)*1000
print thi_mv tlo_mv

meas tran idd avg i(vvdd) from=1545u to=1560u
let idd_ua = -idd*1e6
print idd_ua

meas tran lo_fall when v(lo)=$&trip fall=1 from=1610.2u to=1660u
meas tran hi_fall when v(hi)=$&trip fall=1 from=1710.2u to=1760u
meas tran hi_rise when v(hi)=$&trip rise=1 from=1810.2u to=1860u
meas tran lo_rise when v(lo)=$&trip rise=1 from=1910.2u to=1960u
let recover_lo_us = (lo_fall - 1610.2u)*1e6
let recover_hi_us = (hi_fall - 1710.2u)*1e6
let decide_hi_us = (hi_rise - 1810.2u)*1e6
let decide_lo_us = (lo_rise - 1910.2u)*1e6
print recover_lo_us recover_hi_us decide_hi_us decide_lo_us
.endc

.end
