* compliance  Current change over the electrode range at code 63
* ==============================================================================
* compliance.sp  Sink and source current from 0.5 V to vdd - 0.7 V
* ==============================================================================

.include ../design/channel.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u

* ------------------------------------------------------------------------------
* Code 63, sink from 10 us, source from 70 us, bits a clock ahead
* ------------------------------------------------------------------------------
vsink   sink_phase   0 pwl 0 0 10u 0 10.0005u {dvdd} 48u {dvdd} 48.0005u 0
vsource source_phase 0 pwl 0 0 70u 0 70.0005u {dvdd} 108u {dvdd} 108.0005u 0
vsinkb  sink_bits    0 pwl 0 0 5u 0 5.0005u {dvdd} 48u {dvdd} 48.0005u 0
vsrcb   source_bits  0 pwl 0 0 65u 0 65.0005u {dvdd} 108u {dvdd} 108.0005u 0
vidle   idle_drive   0 0

rs0  sink_bits    sink0     1k
rs1  sink_bits    sink1     1k
rs2  sink_bits    sink2     1k
rs3  sink_bits    sink3     1k
rs4  sink_bits    sink4     1k
rs5  sink_bits    sink5     1k
rson sink_phase   sink_on   1k
rp0  source_bits  source0   1k
rp1  source_bits  source1   1k
rp2  source_bits  source2   1k
rp3  source_bits  source3   1k
rp4  source_bits  source4   1k
rp5  source_bits  source5   1k
rpon source_phase source_on 1k
re0  idle_drive   extra0    1k
re1  idle_drive   extra1    1k
re2  idle_drive   extra2    1k

* ------------------------------------------------------------------------------
* Channel, output held at four levels of the compliance range in each phase
* ------------------------------------------------------------------------------
xdut vdd 0 dvdd ibias elec
+ sink0 sink1 sink2 sink3 sink4 sink5 sink_on
+ source0 source1 source2 source3 source4 source5 extra0 extra1 extra2 source_on
+ hi lo channel
velec elec 0 pwl 0 {vdd/2} 5u {vdd/2} 8u 0.5 15u 0.5 22.5u 0.5 23u 1.1 30.5u 1.1 31u 1.7
+ 38.5u 1.7 39u {vdd-0.7} 46.5u {vdd-0.7} 62u {vdd/2} 67u {vdd/2} 70u 0.5 75u 0.5 82.5u 0.5 83u 1.1 90.5u 1.1
+ 91u 1.7 98.5u 1.7 99u {vdd-0.7} 106.5u {vdd-0.7}
chi hi 0 5f
clo lo 0 5f

.save i(velec)
.tran 100n 108u
.meas tran sink0 avg i(velec) from=20.5u to=22.5u
.meas tran sink1 avg i(velec) from=28.5u to=30.5u
.meas tran sink2 avg i(velec) from=36.5u to=38.5u
.meas tran sink3 avg i(velec) from=44.5u to=46.5u
.meas tran source0 avg i(velec) from=80.5u to=82.5u
.meas tran source1 avg i(velec) from=88.5u to=90.5u
.meas tran source2 avg i(velec) from=96.5u to=98.5u
.meas tran source3 avg i(velec) from=104.5u to=106.5u
.meas tran cath_change_pct param='(max(max(sink0,sink1),max(sink2,sink3)) - min(min(sink0,sink1),min(sink2,sink3)))/abs(sink0)*100'
.meas tran anod_change_pct param='(max(max(source0,source1),max(source2,source3)) - min(min(source0,source1),min(source2,source3)))/abs(source0)*100'

.control
set num_threads=1
.endc

.end
