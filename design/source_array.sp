* ==============================================================================
* source_array.sp  Binary-weighted cascoded PMOS source DAC
* ==============================================================================
* Every unit is its own instance, so each draws its own mismatch and the
* drawn array, whose units share no inner node above their switch, matches it
* device for device.

* ------------------------------------------------------------------------------
* Unit cell
* ------------------------------------------------------------------------------

.subckt source_unit bit vbp vcp d vdd
xs s vbp vdd vdd sg13_hv_pmos w=16u l=3u ng=2  $ 48 um2 for 0.7% unit sigma, gm/Id near 10; two fingers as drawn
xc c vcp s   vdd sg13_hv_pmos w=24u l=1u ng=2  $ weak inversion, drop under 0.12 V; L of 1 um keeps edge charge low
xw d bit c   vdd sg13_hv_pmos w=2u  l=0.4u       $ 10 mV drop at 2 uA
.ends source_unit

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------

.subckt source_array b0n b1n b2n b3n b4n b5n e0n e1n e2n onn dumpn vbp vcp xp dump vdd

* bit 0
xu00 b0n vbp vcp d0 vdd source_unit

* bit 1
xu01 b1n vbp vcp d1 vdd source_unit
xu02 b1n vbp vcp d1 vdd source_unit

* bit 2
xu03 b2n vbp vcp d2 vdd source_unit
xu04 b2n vbp vcp d2 vdd source_unit
xu05 b2n vbp vcp d2 vdd source_unit
xu06 b2n vbp vcp d2 vdd source_unit

* bit 3
xu07 b3n vbp vcp d3 vdd source_unit
xu08 b3n vbp vcp d3 vdd source_unit
xu09 b3n vbp vcp d3 vdd source_unit
xu10 b3n vbp vcp d3 vdd source_unit
xu11 b3n vbp vcp d3 vdd source_unit
xu12 b3n vbp vcp d3 vdd source_unit
xu13 b3n vbp vcp d3 vdd source_unit
xu14 b3n vbp vcp d3 vdd source_unit

* bit 4
xu15 b4n vbp vcp d4 vdd source_unit
xu16 b4n vbp vcp d4 vdd source_unit
xu17 b4n vbp vcp d4 vdd source_unit
xu18 b4n vbp vcp d4 vdd source_unit
xu19 b4n vbp vcp d4 vdd source_unit
xu20 b4n vbp vcp d4 vdd source_unit
xu21 b4n vbp vcp d4 vdd source_unit
xu22 b4n vbp vcp d4 vdd source_unit
xu23 b4n vbp vcp d4 vdd source_unit
xu24 b4n vbp vcp d4 vdd source_unit
xu25 b4n vbp vcp d4 vdd source_unit
xu26 b4n vbp vcp d4 vdd source_unit
xu27 b4n vbp vcp d4 vdd source_unit
xu28 b4n vbp vcp d4 vdd source_unit
xu29 b4n vbp vcp d4 vdd source_unit
xu30 b4n vbp vcp d4 vdd source_unit

* bit 5
xu31 b5n vbp vcp d5 vdd source_unit
xu32 b5n vbp vcp d5 vdd source_unit
xu33 b5n vbp vcp d5 vdd source_unit
xu34 b5n vbp vcp d5 vdd source_unit
xu35 b5n vbp vcp d5 vdd source_unit
xu36 b5n vbp vcp d5 vdd source_unit
xu37 b5n vbp vcp d5 vdd source_unit
xu38 b5n vbp vcp d5 vdd source_unit
xu39 b5n vbp vcp d5 vdd source_unit
xu40 b5n vbp vcp d5 vdd source_unit
xu41 b5n vbp vcp d5 vdd source_unit
xu42 b5n vbp vcp d5 vdd source_unit
xu43 b5n vbp vcp d5 vdd source_unit
xu44 b5n vbp vcp d5 vdd source_unit
xu45 b5n vbp vcp d5 vdd source_unit
xu46 b5n vbp vcp d5 vdd source_unit
xu47 b5n vbp vcp d5 vdd source_unit
xu48 b5n vbp vcp d5 vdd source_unit
xu49 b5n vbp vcp d5 vdd source_unit
xu50 b5n vbp vcp d5 vdd source_unit
xu51 b5n vbp vcp d5 vdd source_unit
xu52 b5n vbp vcp d5 vdd source_unit
xu53 b5n vbp vcp d5 vdd source_unit
xu54 b5n vbp vcp d5 vdd source_unit
xu55 b5n vbp vcp d5 vdd source_unit
xu56 b5n vbp vcp d5 vdd source_unit
xu57 b5n vbp vcp d5 vdd source_unit
xu58 b5n vbp vcp d5 vdd source_unit
xu59 b5n vbp vcp d5 vdd source_unit
xu60 b5n vbp vcp d5 vdd source_unit
xu61 b5n vbp vcp d5 vdd source_unit
xu62 b5n vbp vcp d5 vdd source_unit

* balance-only units, one LSB each for anodic codes 64 to 66
xu63 e0n vbp vcp f0 vdd source_unit
xu64 e1n vbp vcp f1 vdd source_unit
xu65 e2n vbp vcp f2 vdd source_unit

* ------------------------------------------------------------------------------
* Steering, one pair a bit and a balance-only unit
* ------------------------------------------------------------------------------
* A bit that is on always carries its current, to xp during the phase and to
* dump during the clock before it. Its unit drains then never collapse, so the
* phase start moves no charge on vbp or vcp.
xo0  xp   onn   d0 vdd sg13_hv_pmos w=2u  l=0.4u  $ 2 um a unit, 10 mV at 2 uA in series with the unit switch
xo1  xp   onn   d1 vdd sg13_hv_pmos w=4u  l=0.4u
xo2  xp   onn   d2 vdd sg13_hv_pmos w=8u  l=0.4u
xo3  xp   onn   d3 vdd sg13_hv_pmos w=16u l=0.4u
xo4  xp   onn   d4 vdd sg13_hv_pmos w=32u l=0.4u
xo5  xp   onn   d5 vdd sg13_hv_pmos w=64u l=0.4u
xoe0 xp   onn   f0 vdd sg13_hv_pmos w=2u  l=0.4u
xoe1 xp   onn   f1 vdd sg13_hv_pmos w=2u  l=0.4u
xoe2 xp   onn   f2 vdd sg13_hv_pmos w=2u  l=0.4u
xd0  dump dumpn d0 vdd sg13_hv_pmos w=2u  l=0.4u  $ as xo0
xd1  dump dumpn d1 vdd sg13_hv_pmos w=4u  l=0.4u
xd2  dump dumpn d2 vdd sg13_hv_pmos w=8u  l=0.4u
xd3  dump dumpn d3 vdd sg13_hv_pmos w=16u l=0.4u
xd4  dump dumpn d4 vdd sg13_hv_pmos w=32u l=0.4u
xd5  dump dumpn d5 vdd sg13_hv_pmos w=64u l=0.4u
xde0 dump dumpn f0 vdd sg13_hv_pmos w=2u  l=0.4u
xde1 dump dumpn f1 vdd sg13_hv_pmos w=2u  l=0.4u
xde2 dump dumpn f2 vdd sg13_hv_pmos w=2u  l=0.4u

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* The ring around the array holds dummy sources and cascodes with every
* terminal on vdd.
xds vdd vdd vdd vdd sg13_hv_pmos w=16u l=3u m=38
xdc vdd vdd vdd vdd sg13_hv_pmos w=24u l=1u m=38

.ends source_array
