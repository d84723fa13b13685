* linearity  Static transfer of both DACs, codes 0 to 63
* ==============================================================================
* linearity.sp  Sink and source current at every code, output at vdd/2
* ==============================================================================

.include ../design/channel.sp

* ------------------------------------------------------------------------------
* Code order
* ------------------------------------------------------------------------------
* The swept source (count) moves in half steps. A whole count n holds sink
* code 63 - n (n below 64) or source code 127 - n at the full 10 uA bias, and
* the half step before it holds the same code at 2 uA. Newton iteration from
* the previous code converges at 2 uA. At 10 uA nearly every code change fell
* back to gmin stepping from zero, at 5 s to 10 s of CPU each, and at 5 uA or
* 0.5 uA many did. Codes run downwards, because a step up from code 0 failed.
.param dip=2u
.func order(count) = floor(count + 0.75)
.func sinking(count) = order(count) < 64 ? 1 : 0
.func bit(count, weight) = 1 - floor(order(count)/weight) + 2*floor(order(count)/(2*weight))
.func halfway(count) = count - floor(count) > 0.25 ? 1 : 0

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
bbias  vdd  ibias i = halfway(v(count)) > 0.5 ? {dip} : 10u

* ------------------------------------------------------------------------------
* Code drives
* ------------------------------------------------------------------------------
vcount    count          0 0

bsink0    sink0_drive    0 v = {dvdd} * sinking(v(count)) * bit(v(count), 1)
bsink1    sink1_drive    0 v = {dvdd} * sinking(v(count)) * bit(v(count), 2)
bsink2    sink2_drive    0 v = {dvdd} * sinking(v(count)) * bit(v(count), 4)
bsink3    sink3_drive    0 v = {dvdd} * sinking(v(count)) * bit(v(count), 8)
bsink4    sink4_drive    0 v = {dvdd} * sinking(v(count)) * bit(v(count), 16)
bsink5    sink5_drive    0 v = {dvdd} * sinking(v(count)) * bit(v(count), 32)
bsinkon   sinkon_drive   0 v = {dvdd} * sinking(v(count))

bsource0  source0_drive  0 v = {dvdd} * (1 - sinking(v(count))) * bit(v(count), 1)
bsource1  source1_drive  0 v = {dvdd} * (1 - sinking(v(count))) * bit(v(count), 2)
bsource2  source2_drive  0 v = {dvdd} * (1 - sinking(v(count))) * bit(v(count), 4)
bsource3  source3_drive  0 v = {dvdd} * (1 - sinking(v(count))) * bit(v(count), 8)
bsource4  source4_drive  0 v = {dvdd} * (1 - sinking(v(count))) * bit(v(count), 16)
bsource5  source5_drive  0 v = {dvdd} * (1 - sinking(v(count))) * bit(v(count), 32)
bsourceon sourceon_drive 0 v = {dvdd} * (1 - sinking(v(count)))

vidle     idle_drive     0 0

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

* A point that neither Newton iteration, gmin stepping nor source stepping
* solves would be taken from a transient (optran, on by default). Deselect
* it, so the sweep stops there and the check below fails the run.
optran 1 1 1 0 1u 0

save i(velec) v(count) v(vdd)
+ v(xdut.sb0) v(xdut.sb1) v(xdut.sb2) v(xdut.sb3) v(xdut.sb4) v(xdut.sb5) v(xdut.son)
+ v(xdut.pb0n) v(xdut.pb1n) v(xdut.pb2n) v(xdut.pb3n) v(xdut.pb4n) v(xdut.pb5n)
+ v(xdut.pe0n) v(xdut.pe1n) v(xdut.pe2n) v(xdut.pon)

* Sink, then source, each from its code 63
dc vcount 0 63 0.5
set sink = $curplot
dc vcount 64 127 0.5
set source = $curplot

* A sweep that stopped, or never started, leaves its counts short of 127
* points from start to start + 63. The first values stay when a let fails.
set start = 0
foreach side $sink $source
  setplot $side
  let points = 0
  let first  = -1
  let last   = -1
  let points = length(v(count))
  let first  = v(count)[0]
  let last   = v(count)[points - 1]
  if abs(points - 127) + abs(first - $start) + abs(last - $start - 63) > 0.01
    echo "Error: the sweep from count $start holds $&points points"
    quit 1
  end

  * Level shifter outputs against the codes
  let position = floor(v(count) + 0.75)
  let sinking  = 1 - floor(position/64)
  let sourcing = 1 - sinking
  let bit0 = 1 - position + 2*floor(position/2)
  let bit1 = 1 - floor(position/2)  + 2*floor(position/4)
  let bit2 = 1 - floor(position/4)  + 2*floor(position/8)
  let bit3 = 1 - floor(position/8)  + 2*floor(position/16)
  let bit4 = 1 - floor(position/16) + 2*floor(position/32)
  let bit5 = 1 - floor(position/32) + 2*floor(position/64)
  let high  = v(vdd)
  let error = vector(17)
  let error[0]  = vecmax(abs(v(xdut.sb0)/high - sinking*bit0))
  let error[1]  = vecmax(abs(v(xdut.sb1)/high - sinking*bit1))
  let error[2]  = vecmax(abs(v(xdut.sb2)/high - sinking*bit2))
  let error[3]  = vecmax(abs(v(xdut.sb3)/high - sinking*bit3))
  let error[4]  = vecmax(abs(v(xdut.sb4)/high - sinking*bit4))
  let error[5]  = vecmax(abs(v(xdut.sb5)/high - sinking*bit5))
  let error[6]  = vecmax(abs(v(xdut.son)/high - sinking))
  let error[7]  = vecmax(abs(v(xdut.pb0n)/high - 1 + sourcing*bit0))
  let error[8]  = vecmax(abs(v(xdut.pb1n)/high - 1 + sourcing*bit1))
  let error[9]  = vecmax(abs(v(xdut.pb2n)/high - 1 + sourcing*bit2))
  let error[10] = vecmax(abs(v(xdut.pb3n)/high - 1 + sourcing*bit3))
  let error[11] = vecmax(abs(v(xdut.pb4n)/high - 1 + sourcing*bit4))
  let error[12] = vecmax(abs(v(xdut.pb5n)/high - 1 + sourcing*bit5))
  let error[13] = vecmax(abs(v(xdut.pon)/high - sourcing))
  let error[14] = vecmax(abs(v(xdut.pe0n)/high - 1))
  let error[15] = vecmax(abs(v(xdut.pe1n)/high - 1))
  let error[16] = vecmax(abs(v(xdut.pe2n)/high - 1))
  let worst = vecmax(error)
  if worst > 0.05
    echo "Error: in $side a level shifter output lies $&worst of vdd from its code"
    quit 1
  end

  * Currents at the whole counts, in code order
  let level   = i(velec)*(1 - 2*sinking[0])
  let current = vector(64)
  let n = 0
  while n < 64
    let current[63 - n] = level[2*n]
    let n = n + 1
  end
  set start = 64
end

* Code table
setplot new
let code   = vector(64)
let i_cath = {$sink}.current
let i_anod = {$source}.current
setscale code
set wr_singlescale
set wr_vecnames
wrdata codes.txt i_cath i_anod
.endc

.end
