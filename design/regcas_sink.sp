* ==============================================================================
* regcas_sink.sp  Regulated output cascode of the sink DAC
* ==============================================================================
* drive and gate are one net in the channel; the stability bench breaks the
* loop between them.

.include opamp_pin.sp

.subckt regcas_sink x out vref on onb pokn ibias irep drive gate dumpon vdd vss

xamp vref inn  drive ibias vdd vss opamp_pin

* output device and replica
xmo  out    gate x     vss sg13_hv_nmos w=63u  l=1u     $ triode at 0.1 V and 126 uA with 0.25 V overdrive
xrep vdd    gate irep  vss sg13_hv_nmos w=63u  l=1u     $ copy of xmo, so the dumped code current sets the phase's gate level

* Outside the phase the op-amp regulates the replica source (irep) instead of
* x. The array dumps its units into irep during the clock before the phase,
* so the gate is at its level for the code when the phase starts.
xsx  inn    on   x     vss sg13_hv_nmos w=2u   l=0.45u  $ carries no DC current, only the op-amp input gate charge
xsr  inn    onb  irep  vss sg13_hv_nmos w=2u   l=0.45u  $ as xsx

* dump gate
* dumpon falls one inverter delay after on rises, so a unit's output switch
* closes before its dump switch opens. The level shifter's own complement
* falls first, and the units then starve and collapse for a few ns.
xdp  dumpon on   vdd   vdd sg13_hv_pmos w=2u   l=0.45u  $ 63 switch gates, about 0.15 pF, in 1 ns
xdn  dumpon on   vss   vss sg13_hv_nmos w=1u   l=0.45u  $ as xdp

* power-up clamp
xcl  gate   pokn vss   vss sg13_hv_nmos w=4u   l=0.45u  $ overrides the 8 uA op-amp output

.ends regcas_sink
