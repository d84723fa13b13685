* ==============================================================================
* sink_array.sp  Binary-weighted cascoded NMOS sink DAC
* ==============================================================================
* Every unit is its own instance, so each draws its own mismatch and the
* drawn array, whose units share no inner node below their switch, matches it
* device for device.

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------

.subckt sink_unit bit vbn vcn d vss
xs s vbn vss vss sg13_hv_nmos w=8u  l=6u     $ 48 um2 for 1% unit sigma, gm/Id near 9
xc c vcn s   vss sg13_hv_nmos w=12u l=1u     $ weak inversion, drop under 0.12 V; L of 1 um keeps edge charge low
xw d bit c   vss sg13_hv_nmos w=1u  l=0.45u  $ 5 mV drop at 2 uA
.ends sink_unit

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

.subckt sink_array b0 b1 b2 b3 b4 b5 on dumpon vbn vcn xn dump vss

* bit 0
xu00 b0 vbn vcn d0 vss sink_unit

* bit 1
xu01 b1 vbn vcn d1 vss sink_unit
xu02 b1 vbn vcn d1 vss sink_unit

* bit 2
xu03 b2 vbn vcn d2 vss sink_unit
xu04 b2 vbn vcn d2 vss sink_unit
xu05 b2 vbn vcn d2 vss sink_unit
xu06 b2 vbn vcn d2 vss sink_unit

* bit 3
xu07 b3 vbn vcn d3 vss sink_unit
xu08 b3 vbn vcn d3 vss sink_unit
xu09 b3 vbn vcn d3 vss sink_unit
xu10 b3 vbn vcn d3 vss sink_unit
xu11 b3 vbn vcn d3 vss sink_unit
xu12 b3 vbn vcn d3 vss sink_unit
xu13 b3 vbn vcn d3 vss sink_unit
xu14 b3 vbn vcn d3 vss sink_unit

* bit 4
xu15 b4 vbn vcn d4 vss sink_unit
xu16 b4 vbn vcn d4 vss sink_unit
xu17 b4 vbn vcn d4 vss sink_unit
xu18 b4 vbn vcn d4 vss sink_unit
xu19 b4 vbn vcn d4 vss sink_unit
xu20 b4 vbn vcn d4 vss sink_unit
xu21 b4 vbn vcn d4 vss sink_unit
xu22 b4 vbn vcn d4 vss sink_unit
xu23 b4 vbn vcn d4 vss sink_unit
xu24 b4 vbn vcn d4 vss sink_unit
xu25 b4 vbn vcn d4 vss sink_unit
xu26 b4 vbn vcn d4 vss sink_unit
xu27 b4 vbn vcn d4 vss sink_unit
xu28 b4 vbn vcn d4 vss sink_unit
xu29 b4 vbn vcn d4 vss sink_unit
xu30 b4 vbn vcn d4 vss sink_unit

* bit 5
xu31 b5 vbn vcn d5 vss sink_unit
xu32 b5 vbn vcn d5 vss sink_unit
xu33 b5 vbn vcn d5 vss sink_unit
xu34 b5 vbn vcn d5 vss sink_unit
xu35 b5 vbn vcn d5 vss sink_unit
xu36 b5 vbn vcn d5 vss sink_unit
xu37 b5 vbn vcn d5 vss sink_unit
xu38 b5 vbn vcn d5 vss sink_unit
xu39 b5 vbn vcn d5 vss sink_unit
xu40 b5 vbn vcn d5 vss sink_unit
xu41 b5 vbn vcn d5 vss sink_unit
xu42 b5 vbn vcn d5 vss sink_unit
xu43 b5 vbn vcn d5 vss sink_unit
xu44 b5 vbn vcn d5 vss sink_unit
xu45 b5 vbn vcn d5 vss sink_unit
xu46 b5 vbn vcn d5 vss sink_unit
xu47 b5 vbn vcn d5 vss sink_unit
xu48 b5 vbn vcn d5 vss sink_unit
xu49 b5 vbn vcn d5 vss sink_unit
xu50 b5 vbn vcn d5 vss sink_unit
xu51 b5 vbn vcn d5 vss sink_unit
xu52 b5 vbn vcn d5 vss sink_unit
xu53 b5 vbn vcn d5 vss sink_unit
xu54 b5 vbn vcn d5 vss sink_unit
xu55 b5 vbn vcn d5 vss sink_unit
xu56 b5 vbn vcn d5 vss sink_unit
xu57 b5 vbn vcn d5 vss sink_unit
xu58 b5 vbn vcn d5 vss sink_unit
xu59 b5 vbn vcn d5 vss sink_unit
xu60 b5 vbn vcn d5 vss sink_unit
xu61 b5 vbn vcn d5 vss sink_unit
xu62 b5 vbn vcn d5 vss sink_unit

* ------------------------------------------------------------------------------
* Steering, one pair a bit
* ------------------------------------------------------------------------------
* A bit that is on always carries its current, to xn during the phase and to
* dump during the clock before it. Its unit drains then never collapse, so the
* phase start moves no charge on vbn or vcn.
xo0 xn   on     d0 vss sg13_hv_nmos w=1u  l=0.45u  $ 1 um a unit, 5 mV at 2 uA in series with the unit switch
xo1 xn   on     d1 vss sg13_hv_nmos w=2u  l=0.45u
xo2 xn   on     d2 vss sg13_hv_nmos w=4u  l=0.45u
xo3 xn   on     d3 vss sg13_hv_nmos w=8u  l=0.45u
xo4 xn   on     d4 vss sg13_hv_nmos w=16u l=0.45u
xo5 xn   on     d5 vss sg13_hv_nmos w=32u l=0.45u
xd0 dump dumpon d0 vss sg13_hv_nmos w=1u  l=0.45u  $ as xo0
xd1 dump dumpon d1 vss sg13_hv_nmos w=2u  l=0.45u
xd2 dump dumpon d2 vss sg13_hv_nmos w=4u  l=0.45u
xd3 dump dumpon d3 vss sg13_hv_nmos w=8u  l=0.45u
xd4 dump dumpon d4 vss sg13_hv_nmos w=16u l=0.45u
xd5 dump dumpon d5 vss sg13_hv_nmos w=32u l=0.45u

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* The three spare positions and the ring around the array hold dummy sources
* and cascodes with every terminal on vss.
xds vss vss vss vss sg13_hv_nmos w=8u  l=6u m=41
xdc vss vss vss vss sg13_hv_nmos w=12u l=1u m=41

.ends sink_array
