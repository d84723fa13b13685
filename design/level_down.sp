* ==============================================================================
* level_down.sp  Level shifter from vdd to dvdd
* ==============================================================================

.subckt level_down in out dvdd vdd vss

* Both inverters run from dvdd, and the first takes the vdd-level input on its
* gates. The hv oxide stands the full vdd, and the PMOS is off while its gate
* sits above dvdd. vdd is a port only, for the fixed pin order.

* input inverter
xp1  mid  in   dvdd dvdd sg13_hv_pmos w=1u   l=0.45u  $ trip near dvdd/2
xn1  mid  in   vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ minimum

* output buffer
xp2  out  mid  dvdd dvdd sg13_hv_pmos w=1u   l=0.45u  $ drives one logic input
xn2  out  mid  vss  vss  sg13_hv_nmos w=0.5u l=0.45u  $ minimum

.ends level_down
