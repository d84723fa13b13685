level bench: delay, edges and static current of the level shifters

* ==============================================================================
* level.sp  Testbench of level_up and level_down
* ==============================================================================

.include ../design/level_up.sp
.include ../design/level_down.sp

.param edge = 0.5n

* ------------------------------------------------------------------------------
* level_up, 0.3 pF on each output
* ------------------------------------------------------------------------------
vvdd_up   vdd_up   0 {vdd}
vdvdd_up  dvdd_up  0 {dvdd}
vin_up    src_up   0 pulse(0 {dvdd} 1u {edge} {edge} 2u 10u)
rin_up    src_up   in_up 1k
xup       in_up out_up outb_up 0 dvdd_up vdd_up 0 level_up
cout_up   out_up   0 0.3p
coutb_up  outb_up  0 0.3p

* ------------------------------------------------------------------------------
* level_down, one logic input as load
* ------------------------------------------------------------------------------
vvdd_dn   vdd_dn   0 {vdd}
vdvdd_dn  dvdd_dn  0 {dvdd}
vin_dn    src_dn   0 pulse(0 {vdd} 1u {edge} {edge} 2u 10u)
rin_dn    src_dn   in_dn 1k
xdn       in_dn out_dn dvdd_dn vdd_dn 0 level_down
cout_dn   out_dn   0 10f

* ------------------------------------------------------------------------------
* level_up at power-up
* ------------------------------------------------------------------------------
* vdd is up while dvdd rises from 0 at 1 us. Each copy starts in the state
* opposite to its input, and its input follows dvdd as a logic output would.
vvdd_pu   vdd_pu   0 {vdd}
vdvdd_pu  dvdd_pu  0 pwl(0 0 1u 0 11u {dvdd})
rhigh_pu  dvdd_pu  in_high 1k
rlow_pu   in_low   0 1k
xpu_high  in_high out_high outb_high 0 dvdd_pu vdd_pu 0 level_up
xpu_low   in_low  out_low  outb_low  0 dvdd_pu vdd_pu 0 level_up
cout_high out_high  0 0.3p
coutb_high outb_high 0 0.3p
cout_low  out_low   0 0.3p
coutb_low outb_low  0 0.3p
.ic v(xpu_high.x)={vdd} v(xpu_high.y)=0 v(out_high)=0 v(outb_high)={vdd}
.ic v(xpu_low.x)=0 v(xpu_low.y)={vdd} v(out_low)={vdd} v(outb_low)=0

.control
set num_threads=1

save v(src_up) v(out_up) v(outb_up) i(vvdd_up) i(vdvdd_up) v(src_dn) v(out_dn) i(vvdd_dn) i(vdvdd_dn) v(out_high) v(outb_high) v(out_low) v(outb_low) i(vvdd_pu) i(vdvdd_pu) v(vdd_up) v(dvdd_up)
tran 0.05n 20u 0 5n

let vhalf = v(vdd_up)[0]/2
let dhalf = v(dvdd_up)[0]/2
let v10 = v(vdd_up)[0]*0.1
let v90 = v(vdd_up)[0]*0.9

* level_up delays from the driving logic output
meas tran t_out_rise trig v(src_up) val=$&dhalf rise=1 targ v(out_up) val=$&vhalf rise=1
meas tran t_out_fall trig v(src_up) val=$&dhalf fall=1 targ v(out_up) val=$&vhalf fall=1
meas tran t_outb_fall trig v(src_up) val=$&dhalf rise=1 targ v(outb_up) val=$&vhalf fall=1
meas tran t_outb_rise trig v(src_up) val=$&dhalf fall=1 targ v(outb_up) val=$&vhalf rise=1
let up_out_rise_ns = t_out_rise*1e9
let up_out_fall_ns = t_out_fall*1e9
let up_outb_rise_ns = t_outb_rise*1e9
let up_outb_fall_ns = t_outb_fall*1e9
print up_out_rise_ns up_out_fall_ns up_outb_rise_ns up_outb_fall_ns

* level_up edges, 10 to 90 %
meas tran tr_out trig v(out_up) val=$&v10 rise=1 targ v(out_up) val=$&v90 rise=1
meas tran tf_out trig v(out_up) val=$&v90 fall=1 targ v(out_up) val=$&v10 fall=1
meas tran tr_outb trig v(outb_up) val=$&v10 rise=1 targ v(outb_up) val=$&v90 rise=1
meas tran tf_outb trig v(outb_up) val=$&v90 fall=1 targ v(outb_up) val=$&v10 fall=1
let up_out_edge_ns = max(tr_out, tf_out)*1e9
let up_outb_edge_ns = max(tr_outb, tf_outb)*1e9
print up_out_edge_ns up_outb_edge_ns

* level_up static current, input high and input low
meas tran i_up_high avg i(vvdd_up) from=2.5u to=3u
meas tran j_up_high avg i(vdvdd_up) from=2.5u to=3u
meas tran i_up_low avg i(vvdd_up) from=9.5u to=10u
meas tran j_up_low avg i(vdvdd_up) from=9.5u to=10u
let up_static_high_na = -(i_up_high + j_up_high)*1e9
let up_static_low_na = -(i_up_low + j_up_low)*1e9
print up_static_high_na up_static_low_na

* level_down
meas tran t_dn_rise trig v(src_dn) val=$&vhalf rise=1 targ v(out_dn) val=$&dhalf rise=1
meas tran t_dn_fall trig v(src_dn) val=$&vhalf fall=1 targ v(out_dn) val=$&dhalf fall=1
meas tran i_dn_high avg i(vvdd_dn) from=2.5u to=3u
meas tran j_dn_high avg i(vdvdd_dn) from=2.5u to=3u
meas tran i_dn_low avg i(vvdd_dn) from=9.5u to=10u
meas tran j_dn_low avg i(vdvdd_dn) from=9.5u to=10u
let down_rise_ns = t_dn_rise*1e9
let down_fall_ns = t_dn_fall*1e9
let down_static_high_na = -(i_dn_high + j_dn_high)*1e9
let down_static_low_na = -(i_dn_low + j_dn_low)*1e9
print down_rise_ns down_fall_ns down_static_high_na down_static_low_na

* power-up: current while dvdd is 0, average over the ramp, settled outputs
meas tran i_pu_held avg i(vvdd_pu) from=0.5u to=1u
meas tran i_pu_ramp avg i(vvdd_pu) from=1u to=11u
meas tran j_pu_ramp avg i(vdvdd_pu) from=1u to=11u
let powerup_held_na = -i_pu_held*1e9
let powerup_ramp_ua = -(i_pu_ramp + j_pu_ramp)*1e6
meas tran out_high_end find v(out_high) at=20u
meas tran outb_high_end find v(outb_high) at=20u
meas tran out_low_end find v(out_low) at=20u
meas tran outb_low_end find v(outb_low) at=20u
let powerup_wrong = (out_high_end lt $&vhalf) + (outb_high_end gt $&vhalf) + (out_low_end gt $&vhalf) + (outb_low_end lt $&vhalf)
print powerup_held_na powerup_ramp_ua powerup_wrong
.endc

.end
