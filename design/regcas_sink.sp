* ==============================================================================
* regcas_sink.sp  Regulated output cascode of the sink DAC
* ==============================================================================
* drive and gate are one net in the channel; the stability bench breaks the
* loop between them.

.include opamp_pin.sp

.subckt regcas_sink x out vref on onb pokn ibias irep drive gate vdd vss

xamp vref inn  drive ibias vdd vss opamp_pin

* output device and parking replica
xmo  out  gate x     vss           sg13_hv_nmos w=63u l=1u     $ triode at 0.1 V and 126 uA with 0.25 V overdrive
xrep vdd  gate irep  vss           sg13_hv_nmos w=1u  l=1u     $ 1/63 of xmo at 2 uA, the code-63 density

* In idle the op-amp regulates the replica source instead of x, so the gate
* stays at its code-63 level and no charge moves on the references.
xsx  inn  on   x     vss           sg13_hv_nmos w=2u  l=0.45u  $ carries no DC current, only the op-amp input gate charge
xsr  inn  onb  irep  vss           sg13_hv_nmos w=2u  l=0.45u  $ as xsx

* power-up clamp
xcl  gate pokn vss   vss           sg13_hv_nmos w=4u  l=0.45u  $ overrides the 8 uA op-amp output

.ends regcas_sink
