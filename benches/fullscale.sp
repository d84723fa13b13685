* fullscale  Full-scale current of both DACs at code 63
* ==============================================================================
* fullscale.sp  Sink and source current at code 63, output at vdd/2
* ==============================================================================

.include ../design/channel.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u

* ------------------------------------------------------------------------------
* Code 63, sink from 10 us, source from 40 us, bits a clock ahead
* ------------------------------------------------------------------------------
vsink   sink_phase   0 pwl 0 0 10u 0 10.0005u {dvdd} 30u {dvdd} 30.0005u 0
vsource source_phase 0 pwl 0 0 40u 0 40.0005u {dvdd} 60u {dvdd} 60.0005u 0
vsinkb  sink_bits    0 pwl 0 0 5u 0 5.0005u {dvdd} 30u {dvdd} 30.0005u 0
vsrcb   source_bits  0 pwl 0 0 35u 0 35.0005u {dvdd} 60u {dvdd} 60.0005u 0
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
* Channel, output held at mid supply
* ------------------------------------------------------------------------------
xdut vdd 0 dvdd ibias elec
+ sink0 sink1 sink2 sink3 sink4 sink5 sink_on
+ source0 source1 source2 source3 source4 source5 extra0 extra1 extra2 source_on
+ hi lo channel
velec elec 0 {vdd/2}
chi hi 0 5f
clo lo 0 5f

.save i(velec)
.tran 100n 62u
.meas tran isink   avg i(velec) from=25u to=30u
.meas tran isource avg i(velec) from=55u to=60u
.meas tran cath_error_pct param='abs(-isink/126u - 1)*100'
.meas tran anod_error_pct param='abs(isource/126u - 1)*100'

.control
set num_threads=1
.endc

.end
