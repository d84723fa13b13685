* ==============================================================================
* comparator.sp  Continuous-time comparator of the electrode window
* ==============================================================================

.subckt comparator inp inn out ibias vdd vss

* bias mirror, 2 uA each
xpb   ibias ibias vdd  vdd  sg13_hv_pmos w=4u  l=4u   $ diode for the sunk 2 uA, long for mirror ro
xpt   tail  ibias vdd  vdd  sg13_hv_pmos w=4u  l=4u   $ tail, 1:1
xp2   out   ibias vdd  vdd  sg13_hv_pmos w=4u  l=4u   $ gain-stage load, 1:1

* input pair
* The pair shares one well tied to the tail, which keeps body effect out of
* the tail headroom at 3.0 V.
xpi1  n1    inp   tail tail sg13_hv_pmos w=24u l=2u   $ 48 um2 for 1 mV offset sigma, weak inversion
xpi2  n2    inn   tail tail sg13_hv_pmos w=24u l=2u   $ matched to xpi1

* mirror load
xnl2  n2    n2    vss  vss  sg13_hv_nmos w=2u  l=40u  $ low gm/Id, offset share near 0.3 mV
xnl1  n1    n2    vss  vss  sg13_hv_nmos w=2u  l=40u  $ matched to xnl2

* gain stage
xn2   out   n1    vss  vss  sg13_hv_nmos w=1u  l=10u  $ twice the load density, no systematic offset

.ends comparator
