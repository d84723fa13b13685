* ==============================================================================
* regcas_source.sp  Regulated output cascode of the source DAC
* ==============================================================================
* drive and gate are one net in the channel; the stability bench breaks the
* loop between them.

.include opamp_nin.sp

.subckt regcas_source x out vref on onb pok ibias irep drive gate vdd vss

xamp vref inn  drive ibias vdd vss opamp_nin

* output device and parking replica
xmo  out  gate x     vdd           sg13_hv_pmos w=63u l=1u    $ triode at 0.3 V and 126 uA with 0.35 V overdrive
xrep vss  gate irep  vdd           sg13_hv_pmos w=1u  l=1u    $ 1/63 of xmo at 2 uA, the code-63 density

* idle parking, as on the sink side
xsx  inn  onb  x     vdd           sg13_hv_pmos w=4u  l=0.4u  $ PMOS passes vdd - 0.45 V; twice the NMOS width for equal resistance
xsr  inn  on   irep  vdd           sg13_hv_pmos w=4u  l=0.4u  $ as xsx

* power-up clamp
xcl  gate pok  vdd   vdd           sg13_hv_pmos w=8u  l=0.4u  $ overrides the 8 uA op-amp output

.ends regcas_source
