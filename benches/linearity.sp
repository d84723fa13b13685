* linearity  Static transfer of both DACs, codes 0 to 63
* ==============================================================================
* linearity.sp  Sink and source current at every code, output at vdd/2
* ==============================================================================

.include ../design/channel.sp

* ------------------------------------------------------------------------------
* Code timing
* ------------------------------------------------------------------------------
.param step=2u edge=0.5n
.csparam step={step}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u

* ------------------------------------------------------------------------------
* Code counters, sink over steps 0 to 63, source over steps 64 to 127
* ------------------------------------------------------------------------------
* Bit k is a pulse train of period 2^(k+1) steps, and its last argument stops
* it after one count of 64.
vsink0    sink0_drive    0 pulse 0 {dvdd} {1*step}     {edge} {edge} {1*step-edge}  {2*step}  32
vsink1    sink1_drive    0 pulse 0 {dvdd} {2*step}     {edge} {edge} {2*step-edge}  {4*step}  16
vsink2    sink2_drive    0 pulse 0 {dvdd} {4*step}     {edge} {edge} {4*step-edge}  {8*step}  8
vsink3    sink3_drive    0 pulse 0 {dvdd} {8*step}     {edge} {edge} {8*step-edge}  {16*step} 4
vsink4    sink4_drive    0 pulse 0 {dvdd} {16*step}    {edge} {edge} {16*step-edge} {32*step} 2
vsink5    sink5_drive    0 pulse 0 {dvdd} {32*step}    {edge} {edge} {32*step-edge} {64*step} 1
vsinkon   sinkon_drive   0 pwl   0 {dvdd} {64*step} {dvdd} {64*step+edge} 0

vsource0  source0_drive  0 pulse 0 {dvdd} {(64+1)*step}  {edge} {edge} {1*step-edge}  {2*step}  32
vsource1  source1_drive  0 pulse 0 {dvdd} {(64+2)*step}  {edge} {edge} {2*step-edge}  {4*step}  16
vsource2  source2_drive  0 pulse 0 {dvdd} {(64+4)*step}  {edge} {edge} {4*step-edge}  {8*step}  8
vsource3  source3_drive  0 pulse 0 {dvdd} {(64+8)*step}  {edge} {edge} {8*step-edge}  {16*step} 4
vsource4  source4_drive  0 pulse 0 {dvdd} {(64+16)*step} {edge} {edge} {16*step-edge} {32*step} 2
vsource5  source5_drive  0 pulse 0 {dvdd} {(64+32)*step} {edge} {edge} {32*step-edge} {64*step} 1
vsourceon sourceon_drive 0 pwl   0 0 {64*step} 0 {64*step+edge} {dvdd}

vidle     idle_drive     0 0

* A breakpoint 20 ns before each code edge, so no edge is reached with a long
* step. Without it some mismatch samples stopped at a code edge with a time
* step too small.
vpace     pace           0 pulse 0 1 {step-20n} 20n 20n {step-40n} {step}
rpace     pace           0 1meg

rs0  sink0_drive    sink0     1k
rs1  sink1_drive    sink1     1k
rs2  sink2_drive    sink2     1k
rs3  sink3_drive    sink3     1k
rs4  sink4_drive    sink4     1k
rs5  sink5_drive    sink5     1k
rson sinkon_drive   sink_on   1k
rp0  source0_drive  source0   1k
rp1  source1_drive  source1   1k
rp2  source2_drive  source2   1k
rp3  source3_drive  source3   1k
rp4  source4_drive  source4   1k
rp5  source5_drive  source5   1k
rpon sourceon_drive source_on 1k
re0  idle_drive     extra0    1k
re1  idle_drive     extra1    1k
re2  idle_drive     extra2    1k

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

.control
set num_threads=1

* Each step need only reach its steady state, so KLU and a loose truncation
* limit are used, which nearly halve the run and move no code current by 1 nA.
* Keep the 100 ns step cap, because with 250 ns, or a limit near 200, some
* mismatch samples stop on a time step too small at a code edge. The relative
* and charge tolerances cut the run by another 45 % and moved no DNL or INL
* figure of six samples by more than 0.0005 LSB.
option klu trtol=60 reltol=3e-4 chgtol=1e-13
save i(velec)
let stop_time = 128*step
set stop_time = "$&stop_time"

* Where Newton iteration, gmin and source stepping fail, the operating point
* comes from a power-on transient. ngspice's default of 10 us in 100 ns steps
* failed in one mismatch sample, so it runs 20 us in 10 ns steps
* (doc/failures.rst, note 24).
optran 1 1 1 10n 20u 0
tran 50n $stop_time 0 100n

let reached = time[length(time) - 1]
if reached < stop_time - 1n
  echo "Error: transient stopped at $&reached s"
  quit 1
end

* Means of the third and last quarter of each step on a 50 ns grid
linearize
set wave = $curplot
let per_step = floor(step/50n + 0.5)
let third_quarter = floor(per_step/2)
let last_quarter  = floor(per_step*3/4)
let i_cath = vector(64)
let i_anod = vector(64)
let drift  = vector(128)
let k = 0
while k < 128
  let first = k*per_step
  let level  = mean(i(velec)[first + last_quarter, first + per_step - 1])
  let before = mean(i(velec)[first + third_quarter, first + last_quarter - 1])
  let drift[k] = abs(level - before)
  if k < 64
    let i_cath[k] = -level
  else
    let i_anod[k - 64] = level
  end
  let k = k + 1
end

* Largest change from the third to the last quarter, in LSB
let lsb_cath = (i_cath[63] - i_cath[0])/63
let lsb_anod = (i_anod[63] - i_anod[0])/63
let drift_cath_lsb = vecmax(drift[0,63])/lsb_cath
let drift_anod_lsb = vecmax(drift[64,127])/lsb_anod
print drift_cath_lsb drift_anod_lsb

* Code table
setplot new
let code   = vector(64)
let i_cath = {$wave}.i_cath
let i_anod = {$wave}.i_anod
setscale code
set wr_singlescale
set wr_vecnames
wrdata codes.txt i_cath i_anod
.endc

.end
