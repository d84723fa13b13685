==============================================
Electrode window comparator and level shifters
==============================================

1. Design
=========

The window tells the balance logic whether the electrode residual lies above or below a band of ±30 mV around vdd/2 at 3.3 V. An rppd ladder sets the two thresholds, and two continuous-time comparators compare the electrode with them. comp_hi has inp on elec and inn on thi, so hi is asserted while elec is above thi. comp_lo has inp on tlo and inn on elec, so lo is asserted while elec is below tlo. Each comparator output passes through a level_down cell to the dvdd domain. The parent cell window contains the ladder, both comparators and both level_down cells.

The ladder is a string of 55 identical rppd segments (2 um by 92.6 um, 12 kOhm each) from vdd to vss. Twenty-seven segments lie above thi, one lies between the taps and 27 lie below tlo. The taps are therefore at 28/55 and 27/55 of vdd, which gives ±30.0 mV at 3.3 V, ±27.3 mV at 3.0 V and ±32.7 mV at 3.6 V. The string draws 5 uA at 3.3 V.

The comparator is a PMOS differential pair with an NMOS mirror load, followed by an NMOS common-source stage with a PMOS current-source load. The bias block sinks 2 uA from ibias through a PMOS diode in the comparator, and the tail and the gain stage mirror it 1:1. Each comparator thus draws 6 uA from vdd, ibias included. The gain stage is sized at twice the current density of the mirror load, so the first stage balances with no systematic offset. The output swings from rail to rail, and the comparator has no hysteresis. The input pair shares a well tied to its tail, which removes body effect from the tail headroom at 3.0 V.

level_down is two inverters on dvdd. The first takes the vdd-level signal directly on its gates, which the hv oxide allows, and its PMOS is off whenever the gate is above dvdd. Neither inverter draws static current. The vdd pin is kept for the fixed port order and is not connected inside the cell.

level_up drives the DAC switches and the cascode idle control, and 17 copies are placed. An inverter on dvdd makes the complement of the input. Two NMOS pull-downs set a cross-coupled pair of weak PMOS loads on vdd, and an inverter on vdd buffers each side of the latch to out and outb. The loads are 0.3 um by 2 um, so the pull-downs win with the 1.08 V gate drive of slow_cold. A hold input (pokn from the bias block) pulls the latch to its off state (out low, outb high) until dvdd is valid.

2. Ports
========

The port order of every cell is fixed, as the next table shows.

============ ==========================================
Cell         Ports, in order
============ ==========================================
comparator   inp inn out ibias vdd vss
ladder       vdd vss thi tlo
level_down   in out dvdd vdd vss
level_up     in out outb hold dvdd vdd vss
window       elec ibhi iblo hi lo dvdd vdd vss
============ ==========================================

The pins of the window parent are described in the next table.

====== ========= ===============================================================
Pin    Direction Function
====== ========= ===============================================================
elec   in        electrode node
ibhi   in        bias of comp_hi, 2 uA sunk by the bias block
iblo   in        bias of comp_lo, 2 uA sunk by the bias block
hi     out       asserted (dvdd level) while elec is above thi
lo     out       asserted (dvdd level) while elec is below tlo
dvdd   supply    logic supply, 1.08 V to 1.32 V
vdd    supply    analog supply, 3.0 V to 3.6 V
vss    supply    ground
====== ========= ===============================================================

3. Device sizes
===============

The main devices are listed in the next table. All transistors are sg13_hv_nmos or sg13_hv_pmos.

============ ================= =============== =================================================
Cell         Devices           W / L (um)      Reason
============ ================= =============== =================================================
ladder       55 rppd segments  2 / 92.6        equal segments hold the tap ratio, width for matching
comparator   input pair        24 / 2          48 um2 each for an offset sigma near 1 mV
comparator   mirror load       2 / 40          low gm/Id, offset share near 0.3 mV
comparator   gain stage NMOS   1 / 10          twice the load current density
comparator   bias mirrors      4 / 4           2 uA each, tail, gain-stage load and diode
level_down   inverters         1 / 0.45 (P)    one logic input as load
                               0.5 / 0.45 (N)
level_up     pull-downs        2 / 0.45        beat the loads with 1.08 V of gate drive
level_up     latch loads       0.3 / 2         weak, so the pull-downs win
level_up     output inverters  2 / 0.45 (P)    3 ns edges into 0.3 pF
                               1 / 0.45 (N)
============ ================= =============== =================================================

The ladder holds about 10,200 um2 of rppd. Wire loads of 20 fF on each tap and 5 fF on each comparator output are estimates placed in the window cell.

4. Results
==========

4.1 Window
----------

The window bench drives elec through 5 kOhm and sinks 2 uA from each bias pin with ideal sources. Each logic output carries 10 fF. The bench first finds the static trip point of each comparator with a 1 uV DC sweep and reads its input offset against the ladder tap. It then ramps elec at 0.1 mV/us to read the thresholds, and averages the vdd current with elec at vdd/2. Four 50 us excursions of elec follow, two to 0.7 V and two to vdd - 0.7 V. After the first pair elec returns to vdd/2 + 5 mV, where the output that the excursion asserted must fall. After the second pair elec returns to 1 mV past the static trip point of the other comparator, which must then assert its output. Each time is taken from the start of the return edge.

The noise is estimated with .noise at the static trip point of comp_hi. The output noise from 10 Hz to 100 MHz is referred to the input by the low-frequency gain, which weights the input noise by the comparator's own response. ngspice devices are silent in a transient, so this figure is an estimate from .noise only.

The next table gives the schematic results of ``signoff sim signoff/stimdriver.toml window --corner CORNER`` for each corner. The limits are those of the block, with 21 uA made up of 8 uA for each comparator and 5 uA for the ladder.

=================================================== ====== ========= ======== =====
Figure                                              tt     slow_cold fast_hot Limit
=================================================== ====== ========= ======== =====
thi_dc_mv, static hi threshold (mV)                 29.99  27.26     32.72
tlo_dc_mv, static lo threshold (mV)                 -30.00 -27.27    -32.73
thi_mv, hi threshold on the ramp (mV)               30.53  27.76     33.31
tlo_mv, lo threshold on the ramp (mV)               -30.58 -27.81    -33.36
idd_ua, vdd current of the window (uA)              17.02  16.16     18.04    21
recover_lo_us, lo falls after 0.7 V (us)            0.64   0.64      0.65     20
recover_hi_us, hi falls after vdd - 0.7 V (us)      0.84   0.87      0.84     20
decide_hi_us, 1 mV overdrive after 0.7 V (us)       3.76   3.30      4.06     20
decide_lo_us, 1 mV overdrive after vdd - 0.7 V (us) 3.79   3.41      4.23     20
noise_uv, input noise (uV RMS)                      10.6   12.2      13.3
=================================================== ====== ========= ======== =====

Thresholds are relative to vdd/2. The ramp thresholds lie about 0.5 mV outside the static ones because the comparator lags the 0.1 mV/us ramp. The static thresholds follow 28/55 and 27/55 of vdd to within 0.01 mV.

4.2 Mismatch
------------

The next table gives the schematic results of ``signoff sim signoff/stimdriver.toml window --corner tt --samples 20``. The offset sigma pools both comparators of the 20 samples.

=============================================== ===========
Figure                                          Sigma (mV)
=============================================== ===========
comparator input offset, 40 comparators          1.17
ladder tap error, thi and tlo                    0.35
hi threshold (thi_dc_mv)                         0.96
lo threshold (tlo_dc_mv)                         1.35
=============================================== ===========

The worst offset among the 40 comparators was 2.55 mV. The 1 mV decision times stayed between 3.70 us and 3.89 us over the samples.

4.3 Level shifters
------------------

The level bench drives level_up through 1 kOhm from a source at dvdd with 0.5 ns edges and loads out and outb with 0.3 pF each. level_down is driven in the same way from a source at vdd and loads one logic input of 10 fF. Delays run from the 50 % point of the source to the 50 % point of the output, and edges are 10 % to 90 %. Static currents are averaged from both supplies of a cell with the input held high and held low, and the larger is shown. The bench prints them in nA (up_static_high_na, up_static_low_na, down_static_high_na, down_static_low_na), and the table gives every current under 1 nA in pA. A third part holds vdd up and raises dvdd from 0 V at 1 us to its full value at 11 us. Two copies of level_up start in the state opposite to their inputs, whose drivers follow dvdd.

The next table gives the schematic results of ``signoff sim signoff/stimdriver.toml level --corner CORNER`` for each corner, run with the hold device of level_up in place (hold tied low).

============================================== ==== ========= ======== ============
Figure                                         tt   slow_cold fast_hot Limit
============================================== ==== ========= ======== ============
up_out_rise_ns, out rising delay (ns)          1.66 2.21      1.38     50
up_out_fall_ns, out falling delay (ns)         3.62 4.53      3.31     50
up_outb_rise_ns, outb rising delay (ns)        1.96 2.82      1.57     50
up_outb_fall_ns, outb falling delay (ns)       3.37 3.97      3.15     50
up_out_edge_ns, slower out edge (ns)           2.62 3.32      2.22     20
up_outb_edge_ns, slower outb edge (ns)         2.62 3.33      2.26     20
level_up static current (pA)                   1.2  0.03      97       50,000 at tt
down_rise_ns, level_down rising delay (ns)     0.58 1.18      0.36
down_fall_ns, level_down falling delay (ns)    0.86 1.43      0.65
level_down static current (pA)                 0.08 0.003     8.8
powerup_held_na, dvdd at 0, two copies (pA)    2.0  0.05      157
powerup_ramp_ua, ramp average, two copies (uA) 1.66 1.55      1.78
powerup_wrong, outputs not at input level      0    0         0        0
============================================== ==== ========= ======== ============

5. Special cases
================

While dvdd is 0, both pull-downs of level_up are off, and without the hold input the latch would float toward mid-supply and turn on both output inverters (the powerup bench measured up to 2.2 mA a channel before the hold was added). With hold asserted by pokn the latch is held in its off state, and the pok clamp of the bias block also holds both output cascodes off. In the level bench hold is tied low, so the copies there show the latch released. Once dvdd rises, the latch settles to its input. During the dvdd ramp the pull-downs fight the latch loads for a few microseconds, which costs about 0.8 uA a copy averaged over a 10 us ramp.

At the cathodic phase start the electrode steps down by 0.63 V through its 5 kOhm, and the input pairs pull both ladder taps with it, by 165 mV in one mismatch sample of the residual bench at fast_hot. The taps were back within 1 mV 0.42 us after the edge. The other phase edges were not examined. The logic samples the window 75 us after the anodic phase end, so a kick that settles this fast reaches no decision. Tap capacitors of 1 pF were tried against it and taken out again (doc/failures.rst, note 14).

Near the supply limits the figures change little. The schematic runs ``signoff sim signoff/stimdriver.toml window --corner slow_cold --at vdd=3.6`` and ``... --corner fast_hot --at vdd=3.0``, and the same two for the level bench, gave the results in the next table.

============================================= ================= ===============
Figure                                        slow_cold, 3.6 V  fast_hot, 3.0 V
============================================= ================= ===============
thi_dc_mv / tlo_dc_mv (mV)                    32.72 / -32.73    27.26 / -27.27
decide_hi_us / decide_lo_us                   4.00 / 4.27       3.18 / 3.26
up_out_fall_ns, slowest level_up delay (ns)   4.14              3.84
up_out_edge_ns (ns)                           2.96              2.63
powerup_wrong                                 0                 0
============================================= ================= ===============

The comparator bias comes from ideal sources on the bench, not from the bias block. No layout has been drawn, so every figure here is from the schematic.
