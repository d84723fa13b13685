==========================================
System benches: quiescent, power-up, abort
==========================================

1. Design
=========

Three benches check the whole channel in states that the cycle benches never
reach: idle with stimulation off, power-up with the logic supply late, and a
stimulation enable that falls in the middle of a cycle. Each is a plain
ngspice deck on both extracted arrays and the schematic of every other
analog block. The quiescent and abort benches run the balance logic through
d_cosim and include the same channel, logic and electrode as the cycle
benches (benches/channel_run.inc). The power-up bench has no logic, because
the logic is held in reset while dvdd is missing.

The benches, their figures and their limits are listed in the next table. The
quiescent limit is the specification's. The other two limits are the
project's own, and guard design review findings R3 and R4.

=========== ================== ===================== =================== =============
Bench       Deck               Figure                Limit               Corners
=========== ================== ===================== =================== =============
quiescent   quiescent.sp       ``idd_ua``            at most 120 uA      tt
powerup     powerup.sp         ``charge_pc``         under 10 pC         slow_cold,
                                                                         fast_hot
powerup     powerup.sp         ``idd_wait_ua``       at most 120 uA      slow_cold,
                                                                         fast_hot
abort       abort.sp           ``imbalance_pc``      under 100 pC        tt
=========== ================== ===================== =================== =============

2. Quiescent current
====================

The channel runs with its logic from a DC supply. rst_n is released at
2 us, and stim_en is pulsed from 3 us to 4 us, before the first clock edge at
5 us. No edge samples stim_en high, so no cycle ever starts. ``idd_ua`` is
the vdd current averaged from 100 us to 220 us of the transient, and it
includes the 10 uA bench bias
current because that source hangs from vdd. The current is taken from a
transient and never from an operating point, since a failed operating point
falls back to a transient one and can leave the level shifter latches
metastable.

The bench also prints the dvdd current (``dvdd_na``), the difference between
the average over the whole window and over its last 40 us (``drift_na``),
which shows that the current has settled, and ``sink_on_seen``, which must
read 0.

3. Power-up
===========

vdd ramps from 0 to its corner value in 10 us at t = 0. dvdd stays at 0 until
1 ms and then ramps in 10 us. Every level shifter input is held at 0 through
1 kOhm, as the logic outputs are while dvdd is 0 and while the logic is in
reset. The bench current and the electrode return (vdd/2) ramp with vdd, and
each electrode capacitor starts discharged.

Two channels are placed, each with its own electrode. Every level_up latch of
the first channel (on) is started in its on state, with y high, and every
latch of the second (off) in its off state. The start state is set by .ic on
the latch nodes x and y. vdd is 0 at that time, so one side of each latch is
seeded with 0.4 V. While pok is low, each level_up holds its latch in the off
state (its hold input is pokn), so the seeded state only shows whether the
hold overrides it.

``charge_pc`` is the larger of the two channels' integrals of the magnitude
of the electrode current over the whole 1.2 ms run. The bench also prints the
figures listed in the next table.

================== ==============================================================
Figure             Meaning
================== ==============================================================
``closed_on``      switches held closed by the shifters of the on channel at
                   0.99 ms, out of 17
``closed_off``     the same for the off channel
``pok_wait_v``     highest pok voltage from 20 us to 0.99 ms
``pok_delay_us``   time from the start of the dvdd ramp until pok rises
                   through vdd/2
``pok_dvdd_v``     dvdd at that rise
``idd_wait_ua``    vdd current per channel averaged from 20 us to 0.99 ms
``idd_peak_ua``    largest vdd current per channel in that window
================== ==============================================================

The transient is run with first-order integration (``maxord=1``). With the
second-order default, ngspice stopped with "timestep too small" at slow_cold
at the instant when pok rises and every hold and clamp lets go.

4. Abort
========

The channel runs with its logic at cathodic code 63 and trim start 0. Each
cycle is 40 clocks of 5 us: clock 0 closes the sink bits, clocks 1 to 10 are
the cathodic phase, clock 11 the interphase, clock 12 closes the source bits,
clocks 13 to 22 are the anodic phase, and the rest is idle. The first cycle
starts at 15 us, the third clock edge after the release of rst_n. The second
cycle starts at 215 us, and stim_en falls at 266 us, in clock 10 of that
cycle, the last cathodic clock. The logic must complete the cycle and then
idle. The run lasts 625 us and is read at 620 us, which covers the slots
where the third cycle's phases would run (420 us to 530 us).

``imbalance_pc`` is the net charge into the electrode over the whole run,
read from the change of the 100 nF capacitor voltage (1 mV is 100 pC). The
phases are counted from the time that sink_on and source_on spend high, 50 us
each (``cathodic_phases``, ``anodic_phases``). ``late_phase_us`` is the time
either enable spends high after 330 us, and ``late_pc`` is the charge moved
after 330 us. Both must be zero apart from leakage.

5. Results
==========

Every figure in this section comes from the sign-off run of ``.ci/run``
(``signoff run signoff/stimdriver.toml``) on a clean clone of commit d1029d8
(2026-12-25), which ended SIGNOFF PASS, on both extracted arrays and the
schematic of every other block, at the corners that each row names. The
figures that no row judges are read from the same runs' logs.

5.1 Quiescent current
---------------------

The quiescent run at tt, the only corner that its row judges, gave
``idd_ua`` = 75.4 uA against the limit of 120 uA, ``dvdd_na`` = 0.15 nA,
``drift_na`` = -0.0025 nA and ``sink_on_seen`` = 0. The bench holds
cathodic code 63, so the run also shows that no bit is on while the counter
idles (review case T4).

5.2 Power-up
------------

The powerup run gave the figures in the next table, with the level_up hold in
place.

================== ============ ============
Figure             slow_cold    fast_hot
================== ============ ============
charge_pc          0.35         0.39
charge_on_pc       0.35         0.39
charge_off_pc      0.34         0.39
closed_on          0            0
closed_off         0            0
pok_wait_v         0.000        0.000
pok_delay_us       7.42         5.00
pok_dvdd_v         0.802        0.660
idd_wait_ua        68.7         71.4
idd_peak_ua        68.7         71.4
================== ============ ============

Before the hold was added, the latches floated while dvdd was 0. The vdd ramp
coupled the low side of each latch up to about 0.55 vdd, both output
inverters conducted, and the waiting current was 645 uA (slow_cold) and
2190 uA (fast_hot) a channel, with ten or all seventeen switches closed. The
pok clamps still kept the charge under 0.6 pC, but by a margin of only about
0.1 V of dvdd between the shifters' own flip and the rise of pok. With the
hold, every switch is open during the wait, and the waiting current is that
of the bias and op-amps.

5.3 Abort
---------

The abort run at tt gave the figures in the next table.

================== ===========
Figure             tt
================== ===========
imbalance_pc       21.8
cathodic_phases    2
anodic_phases      2
late_phase_us      0.0
late_pc            0.0025
================== ===========

The second cycle completed with its anodic phase, and no phase ran after it.
A cycle stopped after its cathodic phase would have left about 6.3 nC on the
electrode, against the 21.8 pC measured over the two complete cycles.

5.4 Crossings
-------------

``make crossings`` ran the quiescent and powerup benches, among others, at
the crossings of the specification's ranges (doc/crossings.md). The
quiescent current was 75.2 to 75.6 uA, the power-up charge 0.31 to 0.44 pC
and the waiting current 69.6 to 70.2 uA at the four crossings, each within its
limit, on both extracted arrays.
