* ==============================================================================
* source_array.sp  Binary-weighted cascoded PMOS source DAC
* ==============================================================================
* Bit k is 2^k unit cells in parallel, one kit device with m = 2^k. The three
* balance-only units (e0n..e2n) carry anodic codes 64 to 66. As in the sink
* array, a unit whose bit is on carries its current to xp during the phase and
* to dump during the clock before it, so its source drain never collapses.

.subckt source_array b0n b1n b2n b3n b4n b5n e0n e1n e2n onn dumpn vbp vcp xp dump vdd

* bit 0
xs0   s0   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=1   $ 48 um2 for 0.7% unit sigma, gm/Id near 10
xc0   c0   vcp   s0  vdd sg13_hv_pmos w=24u l=1u   m=1   $ weak inversion, drop under 0.12 V; L of 1 um keeps edge charge low
xw0   d0   b0n   c0  vdd sg13_hv_pmos w=2u  l=0.4u m=1   $ 10 mV drop at 2 uA
xo0   xp   onn   d0  vdd sg13_hv_pmos w=2u  l=0.4u m=1   $ as xw0, in series with it
xd0   dump dumpn d0  vdd sg13_hv_pmos w=2u  l=0.4u m=1   $ as xo0

* bit 1
xs1   s1   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=2
xc1   c1   vcp   s1  vdd sg13_hv_pmos w=24u l=1u   m=2
xw1   d1   b1n   c1  vdd sg13_hv_pmos w=2u  l=0.4u m=2
xo1   xp   onn   d1  vdd sg13_hv_pmos w=2u  l=0.4u m=2
xd1   dump dumpn d1  vdd sg13_hv_pmos w=2u  l=0.4u m=2

* bit 2
xs2   s2   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=4
xc2   c2   vcp   s2  vdd sg13_hv_pmos w=24u l=1u   m=4
xw2   d2   b2n   c2  vdd sg13_hv_pmos w=2u  l=0.4u m=4
xo2   xp   onn   d2  vdd sg13_hv_pmos w=2u  l=0.4u m=4
xd2   dump dumpn d2  vdd sg13_hv_pmos w=2u  l=0.4u m=4

* bit 3
xs3   s3   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=8
xc3   c3   vcp   s3  vdd sg13_hv_pmos w=24u l=1u   m=8
xw3   d3   b3n   c3  vdd sg13_hv_pmos w=2u  l=0.4u m=8
xo3   xp   onn   d3  vdd sg13_hv_pmos w=2u  l=0.4u m=8
xd3   dump dumpn d3  vdd sg13_hv_pmos w=2u  l=0.4u m=8

* bit 4
xs4   s4   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=16
xc4   c4   vcp   s4  vdd sg13_hv_pmos w=24u l=1u   m=16
xw4   d4   b4n   c4  vdd sg13_hv_pmos w=2u  l=0.4u m=16
xo4   xp   onn   d4  vdd sg13_hv_pmos w=2u  l=0.4u m=16
xd4   dump dumpn d4  vdd sg13_hv_pmos w=2u  l=0.4u m=16

* bit 5
xs5   s5   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=32
xc5   c5   vcp   s5  vdd sg13_hv_pmos w=24u l=1u   m=32
xw5   d5   b5n   c5  vdd sg13_hv_pmos w=2u  l=0.4u m=32
xo5   xp   onn   d5  vdd sg13_hv_pmos w=2u  l=0.4u m=32
xd5   dump dumpn d5  vdd sg13_hv_pmos w=2u  l=0.4u m=32

* balance-only units
xse0  t0   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=1   $ one unit each, so codes 64 to 66 step by one LSB
xce0  u0   vcp   t0  vdd sg13_hv_pmos w=24u l=1u   m=1
xwe0  f0   e0n   u0  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xoe0  xp   onn   f0  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xde0  dump dumpn f0  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xse1  t1   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=1
xce1  u1   vcp   t1  vdd sg13_hv_pmos w=24u l=1u   m=1
xwe1  f1   e1n   u1  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xoe1  xp   onn   f1  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xde1  dump dumpn f1  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xse2  t2   vbp   vdd vdd sg13_hv_pmos w=16u l=3u   m=1
xce2  u2   vcp   t2  vdd sg13_hv_pmos w=24u l=1u   m=1
xwe2  f2   e2n   u2  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xoe2  xp   onn   f2  vdd sg13_hv_pmos w=2u  l=0.4u m=1
xde2  dump dumpn f2  vdd sg13_hv_pmos w=2u  l=0.4u m=1

.ends source_array
