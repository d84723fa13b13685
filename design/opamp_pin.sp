* ==============================================================================
* opamp_pin.sp  Two-stage Miller op-amp, PMOS input pair
* ==============================================================================

.subckt opamp_pin inp inn out ibias vdd vss

* bias
xbd ibias ibias vdd  vdd sg13_hv_pmos w=4u   l=2u   $ 2 uA sunk by the bias block
xtl tail  ibias vdd  vdd sg13_hv_pmos w=8u   l=2u   $ 4 uA tail
xld out   ibias vdd  vdd sg13_hv_pmos w=16u  l=2u   $ 8 uA second-stage load

* input pair
xp1 d1    inn   tail vdd sg13_hv_pmos w=10u  l=1u   $ weak inversion, gm near 40 uS
xp2 d2    inp   tail vdd sg13_hv_pmos w=10u  l=1u

* mirror load
xn1 d1    d1    vss  vss sg13_hv_nmos w=2u   l=2u   $ 2 uA at 0.65 V, leaves the input pair 0.5 V of drop
xn2 d2    d1    vss  vss sg13_hv_nmos w=2u   l=2u   $ as xn1

* second stage
xn3 out   d2    vss  vss sg13_hv_nmos w=8u   l=2u   $ four mirror devices, no systematic offset

* compensation
xrz d2    cz    vss      rppd         w=0.5u l=30u  $ zero nulling, about 16 kOhm
xcc cz    out            cap_cmim     w=36u  l=36u  $ 1.9 pF, unity gain near 3 MHz

.ends opamp_pin
