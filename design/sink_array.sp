* ==============================================================================
* sink_array.sp  Binary-weighted cascoded NMOS sink DAC
* ==============================================================================
* Bit k is 2^k unit cells in parallel, written as one kit device with m = 2^k.
* The kit scales each device's mismatch draw by 1/sqrt(m), so a bit's spread
* equals that of 2^k independent units.

.subckt sink_array b0 b1 b2 b3 b4 b5 vbn vcn xn vss

* bit 0
xs0 s0  vbn vss vss sg13_hv_nmos w=8u  l=6u    m=1   $ 48 um2 for 1% unit sigma, gm/Id near 9
xc0 c0  vcn s0  vss sg13_hv_nmos w=12u l=1u    m=1   $ weak inversion, drop under 0.12 V; L of 1 um keeps edge charge low
xw0 xn  b0  c0  vss sg13_hv_nmos w=1u  l=0.45u m=1   $ 5 mV drop at 2 uA

* bit 1
xs1 s1  vbn vss vss sg13_hv_nmos w=8u  l=6u    m=2
xc1 c1  vcn s1  vss sg13_hv_nmos w=12u l=1u    m=2
xw1 xn  b1  c1  vss sg13_hv_nmos w=1u  l=0.45u m=2

* bit 2
xs2 s2  vbn vss vss sg13_hv_nmos w=8u  l=6u    m=4
xc2 c2  vcn s2  vss sg13_hv_nmos w=12u l=1u    m=4
xw2 xn  b2  c2  vss sg13_hv_nmos w=1u  l=0.45u m=4

* bit 3
xs3 s3  vbn vss vss sg13_hv_nmos w=8u  l=6u    m=8
xc3 c3  vcn s3  vss sg13_hv_nmos w=12u l=1u    m=8
xw3 xn  b3  c3  vss sg13_hv_nmos w=1u  l=0.45u m=8

* bit 4
xs4 s4  vbn vss vss sg13_hv_nmos w=8u  l=6u    m=16
xc4 c4  vcn s4  vss sg13_hv_nmos w=12u l=1u    m=16
xw4 xn  b4  c4  vss sg13_hv_nmos w=1u  l=0.45u m=16

* bit 5
xs5 s5  vbn vss vss sg13_hv_nmos w=8u  l=6u    m=32
xc5 c5  vcn s5  vss sg13_hv_nmos w=12u l=1u    m=32
xw5 xn  b5  c5  vss sg13_hv_nmos w=1u  l=0.45u m=32

* spare positions, dummies
xds vss vss vss vss sg13_hv_nmos w=8u  l=6u    m=3   $ the source array's balance-only units sit here
xdc vss vss vss vss sg13_hv_nmos w=12u l=1u    m=3
xdw vss vss vss vss sg13_hv_nmos w=1u  l=0.45u m=3

.ends sink_array
