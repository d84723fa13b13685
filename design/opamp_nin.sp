* ==============================================================================
* opamp_nin.sp  Two-stage Miller op-amp, NMOS input pair
* ==============================================================================

.subckt opamp_nin inp inn out ibias vdd vss

* bias
xbd ibias ibias vss  vss sg13_hv_nmos w=2u   l=2u   $ 2 uA sourced by the bias block
xtl tail  ibias vss  vss sg13_hv_nmos w=4u   l=2u   $ 4 uA tail
xld out   ibias vss  vss sg13_hv_nmos w=8u   l=2u   $ 8 uA second-stage load

* input pair
xn1 d1    inn   tail vss sg13_hv_nmos w=10u  l=1u   $ weak inversion, gm near 40 uS
xn2 d2    inp   tail vss sg13_hv_nmos w=10u  l=1u

* mirror load
xp1 d1    d1    vdd  vdd sg13_hv_pmos w=6u   l=2u   $ 2 uA at 0.75 V below vdd, leaves the input pair 0.45 V of drop
xp2 d2    d1    vdd  vdd sg13_hv_pmos w=6u   l=2u   $ as xp1

* second stage
xp3 out   d2    vdd  vdd sg13_hv_pmos w=24u  l=2u   $ four mirror devices, no systematic offset

* compensation
xrz d2    cz    vss      rppd         w=0.5u l=30u  $ zero nulling, as in opamp_pin
xcc cz    out            cap_cmim     w=36u  l=36u  $ 1.9 pF, unity gain near 2.4 MHz

.ends opamp_nin
