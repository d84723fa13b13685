* stability  Loop gain of both regulated cascodes at codes 1, 8 and 63, and in the pre-phase
* ==============================================================================
* stability.sp  Regulated-cascode loop gain, codes 1, 8 and 63, and pre-phase
* ==============================================================================
* Each loop is broken between the op-amp output (drive) and the output device
* gate (gate), which the channel joins. The margin is wrapped into -180 to
* 180 degrees, since an unstable op-amp shows a phase past -180 that cph
* unwraps upward. The loop gain is taken from one voltage
* and one current injection at the break, which accounts for the loading on
* both sides.

.include ../design/bias.sp
.include ../design/level_up.sp
.include ../design/sink_array.sp
.include ../design/source_array.sp
.include ../design/regcas_sink.sp
.include ../design/regcas_source.sp
.include ../design/window.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vvdd   vdd  0 {vdd}
vdvdd  dvdd 0 {dvdd}
ibias  vdd  ibias 10u
xbias  ibias dvdd vbn vbp vcp vrefn vrefp pok pokn ibopn ibopp ibchi ibclo irepn irepp vdd 0 bias

* ------------------------------------------------------------------------------
* Code inputs, both sides on with the same code
* ------------------------------------------------------------------------------
vbit0 in0 0 {dvdd}
vbit1 in1 0 0
vbit2 in2 0 0
vbit3 in3 0 0
vbit4 in4 0 0
vbit5 in5 0 0
von   inon  0 {dvdd}
voff  inoff 0 0
xls0  in0   sb0 sb0n pokn dvdd vdd 0 level_up
xls1  in1   sb1 sb1n pokn dvdd vdd 0 level_up
xls2  in2   sb2 sb2n pokn dvdd vdd 0 level_up
xls3  in3   sb3 sb3n pokn dvdd vdd 0 level_up
xls4  in4   sb4 sb4n pokn dvdd vdd 0 level_up
xls5  in5   sb5 sb5n pokn dvdd vdd 0 level_up
xlon  inon  son sonb pokn dvdd vdd 0 level_up
xlp0  in0   pb0 pb0n pokn dvdd vdd 0 level_up
xlp1  in1   pb1 pb1n pokn dvdd vdd 0 level_up
xlp2  in2   pb2 pb2n pokn dvdd vdd 0 level_up
xlp3  in3   pb3 pb3n pokn dvdd vdd 0 level_up
xlp4  in4   pb4 pb4n pokn dvdd vdd 0 level_up
xlp5  in5   pb5 pb5n pokn dvdd vdd 0 level_up
xle0  inoff pe0 pe0n pokn dvdd vdd 0 level_up
xle1  inoff pe1 pe1n pokn dvdd vdd 0 level_up
xle2  inoff pe2 pe2n pokn dvdd vdd 0 level_up
xlpon inon  pon ponb pokn dvdd vdd 0 level_up

* ------------------------------------------------------------------------------
* Both output paths, each into its own electrode
* ------------------------------------------------------------------------------
xsink sb0 sb1 sb2 sb3 sb4 sb5 son sdump vbn ibias xn irepn 0 sink_array
xrcs  xn elecn vrefn son sonb pokn ibopn irepn dn gn sdump vdd 0 regcas_sink
xsrc  pb0n pb1n pb2n pb3n pb4n pb5n pe0n pe1n pe2n ponb pdump vbp vcp xp irepp vdd source_array
xrcp  xp elecp vrefp pon ponb pok ibopp irepp dp gp pdump vdd 0 regcas_source
xwin  elecn ibchi ibclo hi lo dvdd vdd 0 window
chi   hi 0 5f
clo   lo 0 5f
clp   elecp 0 200f
* The 100 nF of the electrode is a short above 1 kHz, far below the loops'
* crossover, so each electrode is its 5 kOhm here. That also gives the
* operating point its path for the DAC current.
rsn   elecn mid 5k
rsp   elecp mid 5k
vmid  mid 0 {vdd/2}

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
vin   gn dn dc 0 ac 0
iin   0  gn dc 0 ac 0
vip   gp dp dc 0 ac 0
iip   0  gp dc 0 ac 0

.control
set num_threads=1

* Each operating point is found by Newton iteration and gmin stepping, and only
* where both fail from a 20 us power-on transient in 10 ns steps. On the arrays
* with their fingers merged gmin stepping found all 11 at tt and slow_cold and
* 9 of 11 at fast_hot. At tt the transient gave the same margins to
* 0.003 degree at three times the CPU (doc/failures.rst, notes 22 and 32).
optran 1 1 1 10n 20u 0

op
let logic_level = v(dvdd)
set level = "$&logic_level"

* code 1
alter vbit0 dc=$level
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vin acmag=1
alter vip acmag=1
alter iin acmag=0
alter iip acmag=0
ac dec 20 100 1g
let voltage_n = -v(dn)/v(gn)
let voltage_p = -v(dp)/v(gp)
alter vin acmag=0
alter vip acmag=0
alter iin acmag=1
alter iip acmag=1
ac dec 20 100 1g
let current_n = i(vin)/(1 - i(vin))
let current_p = i(vip)/(1 - i(vip))
let loop_n = (ac1.voltage_n*current_n - 1)/(ac1.voltage_n + current_n + 2)
let loop_p = (ac1.voltage_p*current_p - 1)/(ac1.voltage_p + current_p + 2)
let gain_n = db(loop_n)
let gain_p = db(loop_p)
let phase_n = 180*cph(loop_n)/pi
let phase_p = 180*cph(loop_p)/pi
set wr_singlescale
set wr_vecnames
wrdata loop_code1.txt gain_n phase_n gain_p phase_p
meas ac unity_n when gain_n=0
meas ac unity_p when gain_p=0
meas ac crossing_n find phase_n at=unity_n
meas ac crossing_p find phase_p at=unity_p
let margin_n = 180 + crossing_n
while margin_n > 180
  let margin_n = margin_n - 360
end
while margin_n <= -180
  let margin_n = margin_n + 360
end
let margin_p = 180 + crossing_p
while margin_p > 180
  let margin_p = margin_p - 360
end
while margin_p <= -180
  let margin_p = margin_p + 360
end
let unity_cath_code1_mhz = unity_n/1e6
let unity_anod_code1_mhz = unity_p/1e6
let pm_cath_code1_deg = margin_n
let pm_anod_code1_deg = margin_p
print unity_cath_code1_mhz unity_anod_code1_mhz pm_cath_code1_deg pm_anod_code1_deg

* code 8
alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=$level
alter vbit4 dc=0
alter vbit5 dc=0
alter vin acmag=1
alter vip acmag=1
alter iin acmag=0
alter iip acmag=0
ac dec 20 100 1g
let voltage_n = -v(dn)/v(gn)
let voltage_p = -v(dp)/v(gp)
alter vin acmag=0
alter vip acmag=0
alter iin acmag=1
alter iip acmag=1
ac dec 20 100 1g
let current_n = i(vin)/(1 - i(vin))
let current_p = i(vip)/(1 - i(vip))
let loop_n = (ac3.voltage_n*current_n - 1)/(ac3.voltage_n + current_n + 2)
let loop_p = (ac3.voltage_p*current_p - 1)/(ac3.voltage_p + current_p + 2)
let gain_n = db(loop_n)
let gain_p = db(loop_p)
let phase_n = 180*cph(loop_n)/pi
let phase_p = 180*cph(loop_p)/pi
meas ac unity_n when gain_n=0
meas ac unity_p when gain_p=0
meas ac crossing_n find phase_n at=unity_n
meas ac crossing_p find phase_p at=unity_p
let margin_n = 180 + crossing_n
while margin_n > 180
  let margin_n = margin_n - 360
end
while margin_n <= -180
  let margin_n = margin_n + 360
end
let margin_p = 180 + crossing_p
while margin_p > 180
  let margin_p = margin_p - 360
end
while margin_p <= -180
  let margin_p = margin_p + 360
end
let unity_cath_code8_mhz = unity_n/1e6
let unity_anod_code8_mhz = unity_p/1e6
let pm_cath_code8_deg = margin_n
let pm_anod_code8_deg = margin_p
print unity_cath_code8_mhz unity_anod_code8_mhz pm_cath_code8_deg pm_anod_code8_deg

* code 63
alter vbit0 dc=$level
alter vbit1 dc=$level
alter vbit2 dc=$level
alter vbit3 dc=$level
alter vbit4 dc=$level
alter vbit5 dc=$level
alter vin acmag=1
alter vip acmag=1
alter iin acmag=0
alter iip acmag=0
ac dec 20 100 1g
let voltage_n = -v(dn)/v(gn)
let voltage_p = -v(dp)/v(gp)
alter vin acmag=0
alter vip acmag=0
alter iin acmag=1
alter iip acmag=1
ac dec 20 100 1g
let current_n = i(vin)/(1 - i(vin))
let current_p = i(vip)/(1 - i(vip))
let loop_n = (ac5.voltage_n*current_n - 1)/(ac5.voltage_n + current_n + 2)
let loop_p = (ac5.voltage_p*current_p - 1)/(ac5.voltage_p + current_p + 2)
let gain_n = db(loop_n)
let gain_p = db(loop_p)
let phase_n = 180*cph(loop_n)/pi
let phase_p = 180*cph(loop_p)/pi
meas ac unity_n when gain_n=0
meas ac unity_p when gain_p=0
meas ac crossing_n find phase_n at=unity_n
meas ac crossing_p find phase_p at=unity_p
let margin_n = 180 + crossing_n
while margin_n > 180
  let margin_n = margin_n - 360
end
while margin_n <= -180
  let margin_n = margin_n + 360
end
let margin_p = 180 + crossing_p
while margin_p > 180
  let margin_p = margin_p - 360
end
while margin_p <= -180
  let margin_p = margin_p + 360
end
let unity_cath_code63_mhz = unity_n/1e6
let unity_anod_code63_mhz = unity_p/1e6
let pm_cath_code63_deg = margin_n
let pm_anod_code63_deg = margin_p
print unity_cath_code63_mhz unity_anod_code63_mhz pm_cath_code63_deg pm_anod_code63_deg

* worst of the three codes
let low_n = (ac2.margin_n + ac4.margin_n - abs(ac2.margin_n - ac4.margin_n))/2
let low_p = (ac2.margin_p + ac4.margin_p - abs(ac2.margin_p - ac4.margin_p))/2
let cath_pm_deg = (low_n + ac6.margin_n - abs(low_n - ac6.margin_n))/2
let anod_pm_deg = (low_p + ac6.margin_p - abs(low_p - ac6.margin_p))/2
print cath_pm_deg anod_pm_deg

* pre-phase, code 1: on low, the units dump into irep
alter von dc=0
alter vbit0 dc=$level
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
alter vbit5 dc=0
alter vin acmag=1
alter vip acmag=1
alter iin acmag=0
alter iip acmag=0
ac dec 20 100 1g
let voltage_n = -v(dn)/v(gn)
let voltage_p = -v(dp)/v(gp)
alter vin acmag=0
alter vip acmag=0
alter iin acmag=1
alter iip acmag=1
ac dec 20 100 1g
let current_n = i(vin)/(1 - i(vin))
let current_p = i(vip)/(1 - i(vip))
let loop_n = (ac7.voltage_n*current_n - 1)/(ac7.voltage_n + current_n + 2)
let loop_p = (ac7.voltage_p*current_p - 1)/(ac7.voltage_p + current_p + 2)
let gain_n = db(loop_n)
let gain_p = db(loop_p)
let phase_n = 180*cph(loop_n)/pi
let phase_p = 180*cph(loop_p)/pi
meas ac unity_n when gain_n=0
meas ac unity_p when gain_p=0
meas ac crossing_n find phase_n at=unity_n
meas ac crossing_p find phase_p at=unity_p
let margin_n = 180 + crossing_n
while margin_n > 180
  let margin_n = margin_n - 360
end
while margin_n <= -180
  let margin_n = margin_n + 360
end
let margin_p = 180 + crossing_p
while margin_p > 180
  let margin_p = margin_p - 360
end
while margin_p <= -180
  let margin_p = margin_p + 360
end
let unity_cath_pre1_mhz = unity_n/1e6
let unity_anod_pre1_mhz = unity_p/1e6
let pm_cath_pre1_deg = margin_n
let pm_anod_pre1_deg = margin_p
print unity_cath_pre1_mhz unity_anod_pre1_mhz pm_cath_pre1_deg pm_anod_pre1_deg

* pre-phase, code 63
alter vbit0 dc=$level
alter vbit1 dc=$level
alter vbit2 dc=$level
alter vbit3 dc=$level
alter vbit4 dc=$level
alter vbit5 dc=$level
alter vin acmag=1
alter vip acmag=1
alter iin acmag=0
alter iip acmag=0
ac dec 20 100 1g
let voltage_n = -v(dn)/v(gn)
let voltage_p = -v(dp)/v(gp)
alter vin acmag=0
alter vip acmag=0
alter iin acmag=1
alter iip acmag=1
ac dec 20 100 1g
let current_n = i(vin)/(1 - i(vin))
let current_p = i(vip)/(1 - i(vip))
let loop_n = (ac9.voltage_n*current_n - 1)/(ac9.voltage_n + current_n + 2)
let loop_p = (ac9.voltage_p*current_p - 1)/(ac9.voltage_p + current_p + 2)
let gain_n = db(loop_n)
let gain_p = db(loop_p)
let phase_n = 180*cph(loop_n)/pi
let phase_p = 180*cph(loop_p)/pi
meas ac unity_n when gain_n=0
meas ac unity_p when gain_p=0
meas ac crossing_n find phase_n at=unity_n
meas ac crossing_p find phase_p at=unity_p
let margin_n = 180 + crossing_n
while margin_n > 180
  let margin_n = margin_n - 360
end
while margin_n <= -180
  let margin_n = margin_n + 360
end
let margin_p = 180 + crossing_p
while margin_p > 180
  let margin_p = margin_p - 360
end
while margin_p <= -180
  let margin_p = margin_p + 360
end
let unity_cath_pre63_mhz = unity_n/1e6
let unity_anod_pre63_mhz = unity_p/1e6
let pm_cath_pre63_deg = margin_n
let pm_anod_pre63_deg = margin_p
print unity_cath_pre63_mhz unity_anod_pre63_mhz pm_cath_pre63_deg pm_anod_pre63_deg

* worst of the two pre-phase loops
let cath_pre_pm_deg = (ac8.margin_n + ac10.margin_n - abs(ac8.margin_n - ac10.margin_n))/2
let anod_pre_pm_deg = (ac8.margin_p + ac10.margin_p - abs(ac8.margin_p - ac10.margin_p))/2
print cath_pre_pm_deg anod_pre_pm_deg
.endc

.end
