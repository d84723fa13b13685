* ==============================================================================
* level_up.sp  Level shifter from dvdd to vdd
* ==============================================================================

.subckt level_up in out outb hold dvdd vdd vss

* input inverter on dvdd
xpi  inb  in   dvdd dvdd sg13_hv_pmos w=2u   l=0.45u  $ hv PMOS is weak at 1.08 V
xni  inb  in   vss  vss  sg13_hv_nmos w=1u   l=0.45u  $ drives one gate

* pull-downs and cross-coupled loads
* The loads are long and narrow so that the pull-downs win with 1.08 V of gate
* drive at slow_cold.
xnd1 x    in   vss  vss  sg13_hv_nmos w=2u   l=0.45u  $ beats xpl1 at slow_cold
xnd2 y    inb  vss  vss  sg13_hv_nmos w=2u   l=0.45u  $ as xnd1
xpl1 x    y    vdd  vdd  sg13_hv_pmos w=0.3u l=2u     $ weak load
xpl2 y    x    vdd  vdd  sg13_hv_pmos w=0.3u l=2u     $ as xpl1

* power-up hold
* While dvdd is absent both pull-downs are off and the latch would float into
* a mid level that turns on both output inverters. hold (pokn from the bias
* block) sets it to off instead: out low, outb high.
xhd  y    hold vss  vss  sg13_hv_nmos w=1u   l=0.45u  $ wins against xpl2 at any corner

* output drivers
xpo  out  x    vdd  vdd  sg13_hv_pmos w=2u   l=0.45u  $ 3 ns edges into 0.3 pF
xno  out  x    vss  vss  sg13_hv_nmos w=1u   l=0.45u  $ as xpo
xpob outb y    vdd  vdd  sg13_hv_pmos w=2u   l=0.45u  $ as xpo
xnob outb y    vss  vss  sg13_hv_nmos w=1u   l=0.45u  $ as xpo

.ends level_up
