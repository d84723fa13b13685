* ==============================================================================
* channel_run.inc  Channel, logic and electrode for the cycle benches
* ==============================================================================
* The including deck sets code (cathodic, 0 to 63), trim (trim start, -3 to
* +3) and stim_stop, the time at which stim_en falls (after the run for an
* endless train). r_elec and c_elec set the electrode, and start_mv its
* residual at the start (mV).

.include ../design/channel.sp
.include balance_logic.inc

* ------------------------------------------------------------------------------
* Codes and electrode
* ------------------------------------------------------------------------------
.param r_elec=5k c_elec=100n start_mv=0
.param e1_start={vdd/2+start_mv*1m}
.param trim_code={trim + 8*(trim < 0)}
.param cath_bit0={floor(code/1)  - 2*floor(code/2)}
.param cath_bit1={floor(code/2)  - 2*floor(code/4)}
.param cath_bit2={floor(code/4)  - 2*floor(code/8)}
.param cath_bit3={floor(code/8)  - 2*floor(code/16)}
.param cath_bit4={floor(code/16) - 2*floor(code/32)}
.param cath_bit5={floor(code/32) - 2*floor(code/64)}
.param trim_bit0={floor(trim_code/1) - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
vrst   rst_drive  0 pwl 0 0 2u 0 2.0005u {dvdd}
vstim  stim_drive 0 pwl 0 0 3u 0 3.0005u {dvdd} {stim_stop} {dvdd} {stim_stop+0.5n} 0
vcath0 cath0_drive 0 {cath_bit0*dvdd}
vcath1 cath1_drive 0 {cath_bit1*dvdd}
vcath2 cath2_drive 0 {cath_bit2*dvdd}
vcath3 cath3_drive 0 {cath_bit3*dvdd}
vcath4 cath4_drive 0 {cath_bit4*dvdd}
vcath5 cath5_drive 0 {cath_bit5*dvdd}
vtrim0 trim0_drive 0 {trim_bit0*dvdd}
vtrim1 trim1_drive 0 {trim_bit1*dvdd}
vtrim2 trim2_drive 0 {trim_bit2*dvdd}

rrst   rst_drive   rst_n   1k
rstim  stim_drive  stim_en 1k
rcath0 cath0_drive cath0   1k
rcath1 cath1_drive cath1   1k
rcath2 cath2_drive cath2   1k
rcath3 cath3_drive cath3   1k
rcath4 cath4_drive cath4   1k
rcath5 cath5_drive cath5   1k
rtrim0 trim0_drive trim0   1k
rtrim1 trim1_drive trim1   1k
rtrim2 trim2_drive trim2   1k

xlogic rst_n stim_en cath0 cath1 cath2 cath3 cath4 cath5 trim0 trim1 trim2 hi lo
+ sink0 sink1 sink2 sink3 sink4 sink5 sink_on
+ source0 source1 source2 source3 source4 source5 extra0 extra1 extra2 source_on
+ anod0 anod1 anod2 anod3 anod4 anod5 anod6
+ balance_logic

* ------------------------------------------------------------------------------
* Channel and electrode
* ------------------------------------------------------------------------------
xdut vdd 0 dvdd ibias elec
+ sink0 sink1 sink2 sink3 sink4 sink5 sink_on
+ source0 source1 source2 source3 source4 source5 extra0 extra1 extra2 source_on
+ hi lo channel

relec  elec e1  {r_elec}
celec  e1   mid {c_elec}
vmid   mid  0   {vdd/2}
.ic v(e1)={e1_start}

* ------------------------------------------------------------------------------
* Anodic code read back
* ------------------------------------------------------------------------------
banod  anod_code 0 v = (v(anod0) + 2*v(anod1) + 4*v(anod2) + 8*v(anod3)
+                      + 16*v(anod4) + 32*v(anod5) + 64*v(anod6)) / dvdd

* ------------------------------------------------------------------------------
* Step pacing
* ------------------------------------------------------------------------------
* d_cosim cannot roll Icarus back when ngspice rejects a step that has already
* reached a clock event, and the run then fails. This source puts time-step
* breakpoints 0.1 us before and exactly at each of the six clock edges of a
* cycle at which the logic outputs switch (15, 20, 70, 75, 80 and 130 us in
* the first cycle), so those edges are reached with short steps and never
* crossed by one.
vpace  pace 0 pwl 0 0 14.9u 0 15u 1 19.9u 0 20u 1 69.9u 0 70u 1 74.9u 0 75u 1
+                 79.9u 0 80u 1 129.9u 0 130u 1 214.9u 0 r=14.9u
rpace  pace 0 1meg
