* ==============================================================================
* regcas_source.sp  Regulated output cascode of the source DAC
* ==============================================================================
* drive and gate are one net in the channel; the stability bench breaks the
* loop between them.

.include opamp_nin.sp

.subckt regcas_source x out vref on onb pok ibias irep drive gate dumpn vdd vss

xamp vref inn  drive ibias vdd vss opamp_nin

* output device and replica
xmo  out   gate x     vdd sg13_hv_pmos w=63u  l=1u    $ triode at 0.3 V and 126 uA with 0.35 V overdrive
xrep vss   gate irep  vdd sg13_hv_pmos w=63u  l=1u    $ copy of xmo, so the dumped code current sets the phase's gate level

* idle and pre-phase regulation of irep, as on the sink side
xsx  inn   onb  x     vdd sg13_hv_pmos w=4u   l=0.4u  $ PMOS passes vdd - 0.45 V; twice the NMOS width for equal resistance
xsr  inn   on   irep  vdd sg13_hv_pmos w=4u   l=0.4u  $ as xsx

* dump gate
* dumpn rises one inverter delay after onb falls, so a unit's output switch
* closes before its dump switch opens.
xdp  dumpn onb  vdd   vdd sg13_hv_pmos w=2u   l=0.45u $ 66 switch gates, about 0.3 pF, in 2 ns
xdn  dumpn onb  vss   vss sg13_hv_nmos w=1u   l=0.45u $ as xdp

* power-up clamp
xcl  gate  pok  vdd   vdd sg13_hv_pmos w=8u   l=0.4u  $ overrides the 8 uA op-amp output

.ends regcas_source
