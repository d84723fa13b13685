* ==============================================================================
* settling_run.inc  Channel and electrode for the phase-edge benches
* ==============================================================================
* The including deck sets the code of each side, sink_code and source_code
* (0 to 63), which are split into bits here.

.include ../design/channel.sp

.param sink_code_bit0={floor(sink_code/1)  - 2*floor(sink_code/2)}
.param sink_code_bit1={floor(sink_code/2)  - 2*floor(sink_code/4)}
.param sink_code_bit2={floor(sink_code/4)  - 2*floor(sink_code/8)}
.param sink_code_bit3={floor(sink_code/8)  - 2*floor(sink_code/16)}
.param sink_code_bit4={floor(sink_code/16) - 2*floor(sink_code/32)}
.param sink_code_bit5={floor(sink_code/32) - 2*floor(sink_code/64)}
.param source_code_bit0={floor(source_code/1)  - 2*floor(source_code/2)}
.param source_code_bit1={floor(source_code/2)  - 2*floor(source_code/4)}
.param source_code_bit2={floor(source_code/4)  - 2*floor(source_code/8)}
.param source_code_bit3={floor(source_code/8)  - 2*floor(source_code/16)}
.param source_code_bit4={floor(source_code/16) - 2*floor(source_code/32)}
.param source_code_bit5={floor(source_code/32) - 2*floor(source_code/64)}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u

* ------------------------------------------------------------------------------
* Cathodic phase 10 to 60 us, anodic phase 70 to 120 us, bits a clock ahead
* ------------------------------------------------------------------------------
vsink   sink_phase   0 pwl 0 0 10u 0 10.0005u {dvdd} 60u {dvdd} 60.0005u 0
vsource source_phase 0 pwl 0 0 70u 0 70.0005u {dvdd} 120u {dvdd} 120.0005u 0
vidle   idle_drive   0 0

vsb0 sink_bit0   0 pwl 0 0 5u 0 5.0005u {sink_code_bit0*dvdd} 60u {sink_code_bit0*dvdd} 60.0005u 0
vsb1 sink_bit1   0 pwl 0 0 5u 0 5.0005u {sink_code_bit1*dvdd} 60u {sink_code_bit1*dvdd} 60.0005u 0
vsb2 sink_bit2   0 pwl 0 0 5u 0 5.0005u {sink_code_bit2*dvdd} 60u {sink_code_bit2*dvdd} 60.0005u 0
vsb3 sink_bit3   0 pwl 0 0 5u 0 5.0005u {sink_code_bit3*dvdd} 60u {sink_code_bit3*dvdd} 60.0005u 0
vsb4 sink_bit4   0 pwl 0 0 5u 0 5.0005u {sink_code_bit4*dvdd} 60u {sink_code_bit4*dvdd} 60.0005u 0
vsb5 sink_bit5   0 pwl 0 0 5u 0 5.0005u {sink_code_bit5*dvdd} 60u {sink_code_bit5*dvdd} 60.0005u 0
vpb0 source_bit0 0 pwl 0 0 65u 0 65.0005u {source_code_bit0*dvdd} 120u {source_code_bit0*dvdd} 120.0005u 0
vpb1 source_bit1 0 pwl 0 0 65u 0 65.0005u {source_code_bit1*dvdd} 120u {source_code_bit1*dvdd} 120.0005u 0
vpb2 source_bit2 0 pwl 0 0 65u 0 65.0005u {source_code_bit2*dvdd} 120u {source_code_bit2*dvdd} 120.0005u 0
vpb3 source_bit3 0 pwl 0 0 65u 0 65.0005u {source_code_bit3*dvdd} 120u {source_code_bit3*dvdd} 120.0005u 0
vpb4 source_bit4 0 pwl 0 0 65u 0 65.0005u {source_code_bit4*dvdd} 120u {source_code_bit4*dvdd} 120.0005u 0
vpb5 source_bit5 0 pwl 0 0 65u 0 65.0005u {source_code_bit5*dvdd} 120u {source_code_bit5*dvdd} 120.0005u 0

rs0  sink_bit0    sink0     1k
rs1  sink_bit1    sink1     1k
rs2  sink_bit2    sink2     1k
rs3  sink_bit3    sink3     1k
rs4  sink_bit4    sink4     1k
rs5  sink_bit5    sink5     1k
rson sink_phase   sink_on   1k
rp0  source_bit0  source0   1k
rp1  source_bit1  source1   1k
rp2  source_bit2  source2   1k
rp3  source_bit3  source3   1k
rp4  source_bit4  source4   1k
rp5  source_bit5  source5   1k
rpon source_phase source_on 1k
re0  idle_drive   extra0    1k
re1  idle_drive   extra1    1k
re2  idle_drive   extra2    1k

* ------------------------------------------------------------------------------
* Channel and electrode
* ------------------------------------------------------------------------------
xdut vdd 0 dvdd ibias elec
+ sink0 sink1 sink2 sink3 sink4 sink5 sink_on
+ source0 source1 source2 source3 source4 source5 extra0 extra1 extra2 source_on
+ hi lo channel
chi hi 0 5f
clo lo 0 5f

relec  elec e1  5k
celec  e1   mid 100n
vmid   mid  0   {vdd/2}
.ic v(e1)={vdd/2}
