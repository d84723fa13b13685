* settling  Phase-edge settling of both DACs at code 63
* ==============================================================================
* settling.sp  Code-63 phases into the electrode, timed from the logic edge
* ==============================================================================

.include ../design/channel.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u

* ------------------------------------------------------------------------------
* Cathodic phase 10 to 60 us, interphase, anodic phase 70 to 120 us
* ------------------------------------------------------------------------------
vsink   sink_drive   0 pwl 0 0 10u 0 10.0005u {dvdd} 60u {dvdd} 60.0005u 0
vsource source_drive 0 pwl 0 0 70u 0 70.0005u {dvdd} 120u {dvdd} 120.0005u 0
vidle   idle_drive   0 0

rs0  sink_drive   sink0     1k
rs1  sink_drive   sink1     1k
rs2  sink_drive   sink2     1k
rs3  sink_drive   sink3     1k
rs4  sink_drive   sink4     1k
rs5  sink_drive   sink5     1k
rson sink_drive   sink_on   1k
rp0  source_drive source0   1k
rp1  source_drive source1   1k
rp2  source_drive source2   1k
rp3  source_drive source3   1k
rp4  source_drive source4   1k
rp5  source_drive source5   1k
rpon source_drive source_on 1k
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

.control
set num_threads=1
save v(sink_drive) v(source_drive) v(dvdd) i(vmid) v(xdut.gn) v(xdut.gp)
tran 10n 121u 0 50n

* Drive in units of dvdd, so the post takes the edge at 0.5 at every corner
let v_logic   = (v(sink_drive) + v(source_drive))/v(dvdd)
let i_cath    = i(vmid)
let i_anod    = i(vmid)
let gate_cath = v(xdut.gn)
let gate_anod = v(xdut.gp)
set wr_singlescale
set wr_vecnames
wrdata settling.txt v_logic i_cath i_anod gate_cath gate_anod
.endc

.end
