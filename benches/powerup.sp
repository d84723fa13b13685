* powerup  Electrode charge with vdd up and dvdd 1 ms late
* ==============================================================================
* powerup.sp  Two channels, level shifters started on and off
* ==============================================================================

.include ../design/channel.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The bench current and the electrode return ramp with vdd, since neither
* could be delivered from a dead supply.
vvdd      vdd       0          pwl 0 0 10u {vdd}
vdvdd     dvdd      0          pwl 0 0 1m 0 1.01m {dvdd}
ibias_on  vdd       ibias_on   pwl 0 0 10u 10u
ibias_off vdd       ibias_off  pwl 0 0 10u 10u

* ------------------------------------------------------------------------------
* Logic outputs, held low in reset
* ------------------------------------------------------------------------------
vlogic logic_low 0 0
rsink0_on       logic_low sink0_on       1k
rsink1_on       logic_low sink1_on       1k
rsink2_on       logic_low sink2_on       1k
rsink3_on       logic_low sink3_on       1k
rsink4_on       logic_low sink4_on       1k
rsink5_on       logic_low sink5_on       1k
rsink_on_on     logic_low sink_on_on     1k
rsource0_on     logic_low source0_on     1k
rsource1_on     logic_low source1_on     1k
rsource2_on     logic_low source2_on     1k
rsource3_on     logic_low source3_on     1k
rsource4_on     logic_low source4_on     1k
rsource5_on     logic_low source5_on     1k
rextra0_on      logic_low extra0_on      1k
rextra1_on      logic_low extra1_on      1k
rextra2_on      logic_low extra2_on      1k
rsource_on_on   logic_low source_on_on   1k
rsink0_off      logic_low sink0_off      1k
rsink1_off      logic_low sink1_off      1k
rsink2_off      logic_low sink2_off      1k
rsink3_off      logic_low sink3_off      1k
rsink4_off      logic_low sink4_off      1k
rsink5_off      logic_low sink5_off      1k
rsink_on_off    logic_low sink_on_off    1k
rsource0_off    logic_low source0_off    1k
rsource1_off    logic_low source1_off    1k
rsource2_off    logic_low source2_off    1k
rsource3_off    logic_low source3_off    1k
rsource4_off    logic_low source4_off    1k
rsource5_off    logic_low source5_off    1k
rextra0_off     logic_low extra0_off     1k
rextra1_off     logic_low extra1_off     1k
rextra2_off     logic_low extra2_off     1k
rsource_on_off  logic_low source_on_off  1k

* ------------------------------------------------------------------------------
* Channels and electrodes
* ------------------------------------------------------------------------------
xon vdd 0 dvdd ibias_on elec_on
+ sink0_on sink1_on sink2_on sink3_on sink4_on sink5_on sink_on_on
+ source0_on source1_on source2_on source3_on source4_on source5_on extra0_on extra1_on extra2_on source_on_on
+ hi_on lo_on channel
chi_on     hi_on     0          5f
clo_on     lo_on     0          5f
relec_on   elec_on   e1_on      5k
celec_on   e1_on     mid_on     100n
vmid_on    mid_on    0          pwl 0 0 10u {vdd/2}

xoff vdd 0 dvdd ibias_off elec_off
+ sink0_off sink1_off sink2_off sink3_off sink4_off sink5_off sink_on_off
+ source0_off source1_off source2_off source3_off source4_off source5_off extra0_off extra1_off extra2_off source_on_off
+ hi_off lo_off channel
chi_off    hi_off    0          5f
clo_off    lo_off    0          5f
relec_off  elec_off  e1_off     5k
celec_off  e1_off    mid_off    100n
vmid_off   mid_off   0          pwl 0 0 10u {vdd/2}

.ic v(e1_on)=0 v(e1_off)=0

* ------------------------------------------------------------------------------
* Level shifter start states
* ------------------------------------------------------------------------------
* vdd starts at 0, so each latch is seeded with 0.4 V on one side and the ramp
* regenerates it. y high is the on state (out high, outb low).
.ic v(xon.xls0.x)=0    v(xon.xls0.y)=0.4    v(xoff.xls0.x)=0.4    v(xoff.xls0.y)=0
.ic v(xon.xls1.x)=0    v(xon.xls1.y)=0.4    v(xoff.xls1.x)=0.4    v(xoff.xls1.y)=0
.ic v(xon.xls2.x)=0    v(xon.xls2.y)=0.4    v(xoff.xls2.x)=0.4    v(xoff.xls2.y)=0
.ic v(xon.xls3.x)=0    v(xon.xls3.y)=0.4    v(xoff.xls3.x)=0.4    v(xoff.xls3.y)=0
.ic v(xon.xls4.x)=0    v(xon.xls4.y)=0.4    v(xoff.xls4.x)=0.4    v(xoff.xls4.y)=0
.ic v(xon.xls5.x)=0    v(xon.xls5.y)=0.4    v(xoff.xls5.x)=0.4    v(xoff.xls5.y)=0
.ic v(xon.xlson.x)=0   v(xon.xlson.y)=0.4   v(xoff.xlson.x)=0.4   v(xoff.xlson.y)=0
.ic v(xon.xlp0.x)=0    v(xon.xlp0.y)=0.4    v(xoff.xlp0.x)=0.4    v(xoff.xlp0.y)=0
.ic v(xon.xlp1.x)=0    v(xon.xlp1.y)=0.4    v(xoff.xlp1.x)=0.4    v(xoff.xlp1.y)=0
.ic v(xon.xlp2.x)=0    v(xon.xlp2.y)=0.4    v(xoff.xlp2.x)=0.4    v(xoff.xlp2.y)=0
.ic v(xon.xlp3.x)=0    v(xon.xlp3.y)=0.4    v(xoff.xlp3.x)=0.4    v(xoff.xlp3.y)=0
.ic v(xon.xlp4.x)=0    v(xon.xlp4.y)=0.4    v(xoff.xlp4.x)=0.4    v(xoff.xlp4.y)=0
.ic v(xon.xlp5.x)=0    v(xon.xlp5.y)=0.4    v(xoff.xlp5.x)=0.4    v(xoff.xlp5.y)=0
.ic v(xon.xle0.x)=0    v(xon.xle0.y)=0.4    v(xoff.xle0.x)=0.4    v(xoff.xle0.y)=0
.ic v(xon.xle1.x)=0    v(xon.xle1.y)=0.4    v(xoff.xle1.x)=0.4    v(xoff.xle1.y)=0
.ic v(xon.xle2.x)=0    v(xon.xle2.y)=0.4    v(xoff.xle2.x)=0.4    v(xoff.xle2.y)=0
.ic v(xon.xlpon.x)=0   v(xon.xlpon.y)=0.4   v(xoff.xlpon.x)=0.4   v(xoff.xlpon.y)=0

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
bcharge_on  charge_on  0 v = abs(i(vmid_on))
bcharge_off charge_off 0 v = abs(i(vmid_off))

* closed switches, sink side active high, source side active low
bclosed_on closed_on 0 v = (v(xon.sb0) > v(vdd)/2 ? 1 : 0) + (v(xon.sb1) > v(vdd)/2 ? 1 : 0)
+ + (v(xon.sb2) > v(vdd)/2 ? 1 : 0) + (v(xon.sb3) > v(vdd)/2 ? 1 : 0) + (v(xon.sb4) > v(vdd)/2 ? 1 : 0)
+ + (v(xon.sb5) > v(vdd)/2 ? 1 : 0) + (v(xon.son) > v(vdd)/2 ? 1 : 0) + (v(xon.pb0n) < v(vdd)/2 ? 1 : 0)
+ + (v(xon.pb1n) < v(vdd)/2 ? 1 : 0) + (v(xon.pb2n) < v(vdd)/2 ? 1 : 0) + (v(xon.pb3n) < v(vdd)/2 ? 1 : 0)
+ + (v(xon.pb4n) < v(vdd)/2 ? 1 : 0) + (v(xon.pb5n) < v(vdd)/2 ? 1 : 0) + (v(xon.pe0n) < v(vdd)/2 ? 1 : 0)
+ + (v(xon.pe1n) < v(vdd)/2 ? 1 : 0) + (v(xon.pe2n) < v(vdd)/2 ? 1 : 0) + (v(xon.ponb) < v(vdd)/2 ? 1 : 0)
bclosed_off closed_off 0 v = (v(xoff.sb0) > v(vdd)/2 ? 1 : 0) + (v(xoff.sb1) > v(vdd)/2 ? 1 : 0)
+ + (v(xoff.sb2) > v(vdd)/2 ? 1 : 0) + (v(xoff.sb3) > v(vdd)/2 ? 1 : 0) + (v(xoff.sb4) > v(vdd)/2 ? 1 : 0)
+ + (v(xoff.sb5) > v(vdd)/2 ? 1 : 0) + (v(xoff.son) > v(vdd)/2 ? 1 : 0) + (v(xoff.pb0n) < v(vdd)/2 ? 1 : 0)
+ + (v(xoff.pb1n) < v(vdd)/2 ? 1 : 0) + (v(xoff.pb2n) < v(vdd)/2 ? 1 : 0) + (v(xoff.pb3n) < v(vdd)/2 ? 1 : 0)
+ + (v(xoff.pb4n) < v(vdd)/2 ? 1 : 0) + (v(xoff.pb5n) < v(vdd)/2 ? 1 : 0) + (v(xoff.pe0n) < v(vdd)/2 ? 1 : 0)
+ + (v(xoff.pe1n) < v(vdd)/2 ? 1 : 0) + (v(xoff.pe2n) < v(vdd)/2 ? 1 : 0) + (v(xoff.ponb) < v(vdd)/2 ? 1 : 0)

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
.meas tran q_on        integ v(charge_on)  from=0    to=1.2m
.meas tran q_off       integ v(charge_off) from=0    to=1.2m
.meas tran closed_on   find  v(closed_on)  at=0.99m
.meas tran closed_off  find  v(closed_off) at=0.99m
.meas tran pok_wait_v  max   v(xon.pok)    from=20u  to=0.99m
.meas tran ivdd_wait   avg   i(vvdd)       from=20u  to=0.99m
.meas tran ivdd_peak   min   i(vvdd)       from=20u  to=0.99m
.meas tran pok_time    when  v(xon.pok)='vdd/2'    td=1m rise=1
.meas tran pok_dvdd_v  find  v(dvdd)       when v(xon.pok)='vdd/2'    td=1m rise=1
.meas tran charge_pc       param='max(q_on, q_off)*1e12'
.meas tran charge_on_pc    param='q_on*1e12'
.meas tran charge_off_pc   param='q_off*1e12'
.meas tran pok_delay_us    param='(pok_time - 1m)*1e6'
* vdd feeds both channels
.meas tran idd_wait_ua     param='-ivdd_wait/2*1e6'
.meas tran idd_peak_ua     param='-ivdd_peak/2*1e6'

.save v(charge_on) v(charge_off) v(closed_on) v(closed_off) v(xon.pok)
+ v(dvdd) i(vvdd)

* Second-order gear stops with 'timestep too small' at slow_cold where pok
* rises and every latch and clamp lets go at once, so the run is held to first
* order.
.options maxord=1
.tran 100n 1.2m 0 1u

.control
set num_threads=1
.endc

.end
