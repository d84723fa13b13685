* ==============================================================================
* bias.sp  Bias currents, cascode and summing-node references, pok
* ==============================================================================
* Both DAC references mirror the bench current through one NMOS stack, so its
* error cancels in the anodic-to-cathodic ratio. Every mirror copies a whole
* unit cell (source, cascode, on switch) at the units' own current density.

.subckt bias ibias dvdd vbn vbp vcp vrefn vrefp pok pokn
+ ibopn ibopp ibchi ibclo irepn irepp vdd vss

* ------------------------------------------------------------------------------
* Sink reference
* ------------------------------------------------------------------------------
* The bench current enters on the cascode gate line (ibias) and drops 0.18 V
* across rcn, which gives the unit sources 0.25 V of drain voltage whatever
* the corner's thresholds.
xrcn ibias vbn   vss     rppd         w=1u   l=70u        $ 18 kOhm, 0.18 V at 10 uA
xrw  vbn   vdd   rc  vss sg13_hv_nmos w=1u   l=0.45u m=5  $ unit switch, always on
xrc  rc    ibias rs  vss sg13_hv_nmos w=12u  l=1u    m=5  $ unit cascode
xrs  rs    vbn   vss vss sg13_hv_nmos w=8u   l=6u    m=5  $ five units carry the 10 uA

* ------------------------------------------------------------------------------
* Source reference, fed by five sink units
* ------------------------------------------------------------------------------
xfw  vcp   vdd   fc  vss sg13_hv_nmos w=1u   l=0.45u m=5  $ feeder, five sink units
xfc  fc    ibias fs  vss sg13_hv_nmos w=12u  l=1u    m=5
xfs  fs    vbn   vss vss sg13_hv_nmos w=8u   l=6u    m=5
xrcp vbp   vcp   vdd     rppd         w=1u   l=70u        $ mirror image of rcn
xpw  vbp   vss   pc  vdd sg13_hv_pmos w=2u   l=0.4u  m=5  $ unit switch, always on
xpc  pc    vcp   ps  vdd sg13_hv_pmos w=24u  l=1u    m=5 ng=2  $ unit cascode, two fingers as in the array
xps  ps    vbp   vdd vdd sg13_hv_pmos w=16u  l=3u    m=5 ng=2  $ five source units, two fingers as in the array

* ------------------------------------------------------------------------------
* Sinks, one unit each (2 uA)
* ------------------------------------------------------------------------------
xaw1 ibopn vdd   ac1 vss sg13_hv_nmos w=1u   l=0.45u m=1  $ sink op-amp bias
xac1 ac1   ibias as1 vss sg13_hv_nmos w=12u  l=1u    m=1
xas1 as1   vbn   vss vss sg13_hv_nmos w=8u   l=6u    m=1
xaw2 ibchi vdd   ac2 vss sg13_hv_nmos w=1u   l=0.45u m=1  $ upper comparator bias
xac2 ac2   ibias as2 vss sg13_hv_nmos w=12u  l=1u    m=1
xas2 as2   vbn   vss vss sg13_hv_nmos w=8u   l=6u    m=1
xaw3 ibclo vdd   ac3 vss sg13_hv_nmos w=1u   l=0.45u m=1  $ lower comparator bias
xac3 ac3   ibias as3 vss sg13_hv_nmos w=12u  l=1u    m=1
xas3 as3   vbn   vss vss sg13_hv_nmos w=8u   l=6u    m=1
xaw4 irepn vdd   ac4 vss sg13_hv_nmos w=1u   l=0.45u m=1  $ sink parking replica
xac4 ac4   ibias as4 vss sg13_hv_nmos w=12u  l=1u    m=1
xas4 as4   vbn   vss vss sg13_hv_nmos w=8u   l=6u    m=1
xaw5 vrefp vdd   ac5 vss sg13_hv_nmos w=1u   l=0.45u m=1  $ source summing-node reference
xac5 ac5   ibias as5 vss sg13_hv_nmos w=12u  l=1u    m=1
xas5 as5   vbn   vss vss sg13_hv_nmos w=8u   l=6u    m=1

* ------------------------------------------------------------------------------
* Sources, one unit each (2 uA)
* ------------------------------------------------------------------------------
xbw1 ibopp vss   bc1 vdd sg13_hv_pmos w=2u   l=0.4u  m=1  $ source op-amp bias
xbc1 bc1   vcp   bs1 vdd sg13_hv_pmos w=24u  l=1u    m=1 ng=2
xbs1 bs1   vbp   vdd vdd sg13_hv_pmos w=16u  l=3u    m=1 ng=2
xbw2 irepp vss   bc2 vdd sg13_hv_pmos w=2u   l=0.4u  m=1  $ source parking replica
xbc2 bc2   vcp   bs2 vdd sg13_hv_pmos w=24u  l=1u    m=1 ng=2
xbs2 bs2   vbp   vdd vdd sg13_hv_pmos w=16u  l=3u    m=1 ng=2
xbw3 vrefn vss   bc3 vdd sg13_hv_pmos w=2u   l=0.4u  m=1  $ sink summing-node reference
xbc3 bc3   vcp   bs3 vdd sg13_hv_pmos w=24u  l=1u    m=1 ng=2
xbs3 bs3   vbp   vdd vdd sg13_hv_pmos w=16u  l=3u    m=1 ng=2
xbw4 pd    vss   bc4 vdd sg13_hv_pmos w=2u   l=0.4u  m=1  $ pok detector load
xbc4 bc4   vcp   bs4 vdd sg13_hv_pmos w=24u  l=1u    m=1 ng=2
xbs4 bs4   vbp   vdd vdd sg13_hv_pmos w=16u  l=3u    m=1 ng=2

* ------------------------------------------------------------------------------
* Summing-node references
* ------------------------------------------------------------------------------
xrn  vrefn vss   vss     rppd         w=0.5u l=433u       $ 225 kOhm, 0.45 V at 2 uA
xrp  vdd   vrefp vss     rppd         w=0.5u l=433u       $ vdd - 0.45 V at 2 uA
xcrn vrefn vss           cap_cmim     w=26u  l=26u        $ 1 pF against kicks from the op-amp input
xcrp vrefp vdd           cap_cmim     w=26u  l=26u        $ as xcrn

* ------------------------------------------------------------------------------
* dvdd-valid detector
* ------------------------------------------------------------------------------
* pd falls once dvdd can sink the 2 uA load, near 0.75 V at tt.
xdet pd    dvdd  vss vss sg13_hv_nmos w=4u   l=2u         $ threshold well under the 1.08 V minimum
xi1p pok   pd    vdd vdd sg13_hv_pmos w=1u   l=1u         $ 1 um long, a small load on the slow pd node
xi1n pok   pd    vss vss sg13_hv_nmos w=1u   l=1u         $ as xi1p
xi2p pokn  pok   vdd vdd sg13_hv_pmos w=2u   l=0.4u       $ drives the 17 level_up holds and the sink clamp
xi2n pokn  pok   vss vss sg13_hv_nmos w=1u   l=0.45u      $ as xi2p

.ends bias
