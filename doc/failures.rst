=====================================
Stimulator channel: design failures
=====================================

Each note gives a failure met while the channel was designed, its cause and
its fix. Figures are from schematic simulations at the corner named.

1. Summing-node reference a quarter of its value
================================================

The first bias netlist drew the 200 kOhm reference resistors as 96 um of
0.5 um rppd, which is 192 squares and only 50 kOhm. The sink summing node sat
at 0.10 V and the source node at vdd - 0.10 V, the unit stacks had no headroom,
and code 63 gave 97.6 uA sink and 105 uA source at tt. The squares were
recounted and the resistors lengthened (now 433 um, 225 kOhm, for 0.45 V).

2. Feeder copying the reference 0.6 % high
==========================================

With 0.13 V across the self-bias resistor the unit sources ran at 0.19 V of
drain voltage, at the edge of saturation. The feeder of the source reference
has its cascode drain at vcp (about 2.4 V) instead of the reference's 0.75 V,
and the few millivolts that its cascode source moved were amplified by the
source device's low output resistance. The source DAC came out 0.17 % (tt) to
0.37 % (fast_hot) above the sink DAC after the fix below, and 0.57 % before it
at fast_hot. The resistor drop was raised to 0.18 V, which gives the sources
about 0.23 V, and the summing nodes were raised to 0.45 V to keep the cascodes'
headroom.

3. Series device on the feeder starved it
=========================================

A source follower with its gate on the cascode line was tried in series with
the feeder to hold the feeder's drain at the units' level. With a gate at
0.93 V its source settled at 0.20 V, which pushed the feeder into triode and
cut the source DAC by 1.0 % (slow_cold) to 2.9 % (fast_hot). A gate reference at the summing-node
level plus a threshold would need a self-biased loop with a start-up circuit,
so the device was removed and the ratio error of note 2 was accepted, well
inside the 1 % planned for it.

4. Longer unit cascodes slowed settling past 2 us
=================================================

Unit cascodes of 2 um length cut the anodic-to-cathodic ratio error to 0.04 %
to 0.16 %, but settling at code 63 grew from 0.65 to 0.82 us to 1.1 us (sink)
and 2.05 us (source), and each phase carried 45 pC of extra charge. In idle the
series switch is open and the cascode and source collapse their internal nodes
to the rail. At turn-on those nodes are recharged from the summing node, which
drops to about 0.1 V and drags the output device's gate down through its gate
capacitance, and the op-amp then overshoots to twice the current for 0.3 us.
Four times the cascode area made this charge four times larger. The cascodes
were returned to 1 um.

5. Phase margin reported from an unwrapped phase
================================================

The stability bench first took the margin as 180 degrees plus the loop-gain
phase at crossover. With the Miller network of the sink op-amp tied to the
wrong node (the planted fault), cph unwrapped the phase upward to +159 degrees
and the bench reported a margin of 339 degrees, a pass. The margin is now
wrapped into -180 to 180 degrees, and the planted fault reads -21 degrees.

6. Electrode state undefined in the operating point
===================================================

In idle both output devices are off and the electrode node has no DC path, so
the first settling bench found an operating point with the 100 nF electrode
charged to 1.7 V and the source phase collapsed. Every bench with the
electrode now gives its state with an initial condition at half the supply.

7. Co-simulation failing on rejected steps
==========================================

With a maximum time step of 1 us or more the whole-channel bench stopped at the
first anodic edge with "time reversal in Icarus Shim VPI" and then a time step
too small. ngspice had rejected a step that had already reached a clock event,
and d_cosim cannot take Icarus back in time. A bench source now puts a
breakpoint 0.1 us before each of the four clock edges at which the logic
outputs switch, so those edges are reached with short steps, and trtol is set
back to ngspice's default of 7 after XSPICE lowers it to 1. The phase charge
agreed with a run at a 0.2 us maximum step to 0.002 %, at half its CPU time.

8. Level shifters floating while dvdd is absent
===============================================

With vdd up and dvdd at 0, both pull-downs of each level_up are off. The
powerup bench showed the low side of every latch coupled up to about 0.55 vdd
by the vdd ramp, both output inverters conducting, 645 uA (slow_cold) to
2.2 mA (fast_hot) of vdd current a channel, and ten to seventeen DAC switches
closed. Only the pok clamps on the output devices kept the electrode charge
under 0.6 pC, and pok rose only about 0.1 V of dvdd after the shifters began
to follow their inputs. Each level_up now has a hold input, driven by pokn,
which pulls its latch to the off state until dvdd is valid. Every switch is now
open while dvdd is absent, and the channel draws 69 to 71 uA.

9. Every phase starting at nearly twice its current
===================================================

The channel bench at tt showed the electrode current at about 235 uA for 0.1 to
0.2 us at each phase start, against 126 uA settled (87 % above it), about 20 pC
a phase. With its switch open a unit's source device sat in deep triode with
its drain at the rail. When the bits closed, the 63 drains rose to 0.23 V, and
the channel charge that the sources released kicked vbn from 0.75 to 0.815 V
and the cascode gate line from 0.93 to 1.18 V. The same edge moved vbp and
vrefp, so the source side felt every sink edge. Each bit now closes one clock
(5 us) before its phase and carries its current into the replica of the
output device (the dump node) until the phase starts, when a steering pair
moves it to the summing node. The kick then falls a clock before the phase,
and the replica sets the output gate to its level for the code. The peak fell
to 4.4 % (sink) and 0.4 % (source) at code 63 in the settling bench at tt.

10. A gap in the steering at the phase start
============================================

The first steered cell drove its output and dump switches from the two outputs
of one level shifter. Its reviewer showed that the falling output leads, so on
the sink side both switches are open for a few ns and the units begin to
collapse. At code 1 the source summing node also idled 0.46 V below vrefp,
and its single unit took 0.3 us to charge it while the op-amp drove the gate
off, which gave a peak 55 % above the settled current at tt. The dump gate is
now an inverter driven by the output switch's gate, so the output switch
always closes first. During the overlap the dump node, which the replica
holds at vref, pulls the summing node to its level, and the code-1 peak fell
to 6.6 %.

11. Co-simulation stopping at the anodic phase end
==================================================

With six switching clock edges a cycle, the residual bench at fast_hot stopped
at the first anodic phase end with a time step too small 1 ns after the clock
edge, and at slow_cold it reported "time reversal in Icarus Shim VPI" at a
cathodic phase start after 30 cycles. The same circuit driven by PWL sources
ran through. The step-pacing source now puts a breakpoint exactly at each
switching clock edge as well as 0.1 us before it, and the runs went through.

12. Channel benches too slow on the extracted array
===================================================

The first drawn array held five devices a unit (source, cascode, bit switch
and a steering pair) and dummy units of five devices, 520 PSP transistors in
all. The 60-cycle benches then took 15 to 22 minutes of one core, about three
times as long as before, and a profile put the time in device evaluation, 30 %
of it in the 205 dummy transistors. The steering pair moved out of the units to
one pair a bit, drawn with at most eight fingers, and the dummies became a
source and a cascode each, so the extracted array now holds 305 transistors.
Every bench except the window bench uses KLU, and the cycle benches use a
charge tolerance of 0.1 pC, which took 40 % fewer steps and moved a four-cycle
residual at fast_hot by under 1 uV. A relative tolerance of 3e-4 on top of it
took fewer steps again, but three of sixteen 60-cycle runs then stopped with a
time step too small about 1.3 us after an anodic phase end, so it is used only
in the linearity bench.

13. Linearity bench stopping at code edges
==========================================

With the steered units, 4 of the 50 mismatch samples of the linearity bench
stopped with a time step too small at a code edge of the source DAC, each
reached with a step near the 100 ns limit. A source now puts a breakpoint
20 ns before every code edge, and six samples that included a failing one ran
through. Setting each code while the on line was low, as in a stimulation
cycle, was tried first: it stopped within the first seven codes in every sample and
took five times as many steps.

14. Mismatch samples stopping in the 60-cycle bench
===================================================

The first run of ``make residual-mismatch`` (the residual bench at fast_hot
over 50 seeds) lost 6 samples to a time step too small, at 6.1 to 11.2 ms.
Three stopped 60 ns after a cathodic phase start, one 1.9 us after the sink
bits closed, and two 1.3 and 3.7 us after an anodic phase end. Every nominal
corner had run through. A rerun of one sample that saved more nodes showed
the electrode resting 32.4 mV from mid supply, within a millivolt of the upper
threshold at 3.6 V, and the upper comparator's output leaving its rail ever
faster while the steps were 0.3 to 0.7 us long. With the time step capped at
1 us in place of 2.5 us, two of the failing samples (8 and 41) ran through,
and the step count rose by 16 %. Every bench that runs the comparators with
the logic through phases (channel, abort and the three 60-cycle benches) now
caps its step at 1 us. The second run still lost seeds 11, 34, 49 and 50.

Seeds 11 and 49 stopped 65 and 100 ns after a cathodic phase start. The first
14 us of seed 11 reran in 14 s with every node saved. At that edge the
electrode fell 0.63 V through its 5 kOhm, and the input pairs of the
comparators pulled both ladder taps down by 165 mV with it. The lower
comparator's output then crossed the threshold of its level shifter, one step
failed to converge, and every retry failed down to a step of 1.25e-18 s. Up to
100 iterations a step did not help, and the stop was the same with lo
disconnected from the logic, so it lies in the analog solution. This fits
the way ngspice loads OSDI devices (the kit's PSP and rppd models), which take
their voltages from the last iterate, a vector that a retried step does not
reset, so one diverging iteration can end a run. Seeds 34 and 50 stopped 2.8
and 3.3 us after an anodic phase end, seed 50 with the electrode resting near
the upper threshold and the step grown to 0.55 us, as in the rerun above.

The taps were back within 1 mV of their level 0.42 us after the edge, and
the logic samples the window 75 us after the anodic phase end, so the kick
does not reach a decision. It was
still tried as the third attempt, with 1 pF of cap_cmim on each tap, which
holds the kick to about 40 mV. With an ideal 1 pF on each tap the four seeds
ran through. A run of ``make residual-mismatch`` with the caps then lost 3
other seeds (15, 28 and 42), and none at a phase start. Seeds 15 and 28
stopped 3.5 and 2.0 us after a cathodic phase end, with the electrode resting
near the lower threshold and the step grown to 0.3 to 0.5 us, and seed 42 at
an anodic phase end, with ngspice naming node source_on. Seed 28 ran through
when a source put breakpoints 50 ns apart over the first 3.5 us after that
phase end, and its residual then agreed within 1 uV with a run at ngspice's
default charge tolerance (10 fC in place of 0.1 pC). A 0.5 us step cap ran
seed 15 through but not seed 28. The caps also made the operating point of
the fullscale and compliance benches fail at the ss, 0 C, 3.6 V crossing,
with every node NaN after gmin stepping, source stepping and the transient
operating point had failed, where the circuit without them reaches it
through the transient operating point. They were taken out again, so the
record of ``make residual-mismatch`` is that of the second run. Trapezoidal
integration in place of Gear stopped two of the four seeds of the second run,
and first-order Gear stopped all four within 0.3 ms.

At the default charge tolerance, without the caps, seeds 11, 34, 49 and 50
ran through, at 70 % more CPU time, with residuals of 33.07, 33.42, 34.51 and
34.76 mV. With them every one of the 50 seeds has a figure, the worst is
35.3 mV (seed 38), and none is above the 40 mV stretch goal. These reruns lie
outside the make target, whose record keeps the four seeds as failures, and
residual_mismatch stays on signoff/pending after its third attempt. The stops
come from long steps across a slow comparator decision, which the tap caps
did not remove.

15. Cycle runs stopping where a window decision crosses its level shifter
=========================================================================

Seed 34 of ``make residual-mismatch`` was rerun alone with the window nodes
saved. It stopped at 8.1228 ms, 2.8 us after an anodic phase end, with the
electrode resting 0.53 mV below the upper threshold. comp_hi was releasing
its output from the rail (3.51 V, then 3.34 V) while the steps grew through
0.28, 0.32 and 0.43 us, and the next step, in which the output had to fall
through the trip point of its level_down, never converged. The first 14 us of
seed 11 stop in the same way in 15 s of CPU, 65 ns after the first cathodic
phase start. There the output of comp_lo rose through its level shifter's
trip point within steps of 10.8 and 7.0 ns, and the shifter's inner node fell
from 1.32 to 0.78 V in one of them.

The solver lost these edges because the cycle benches ran with a charge
tolerance of 0.1 pC. A comparator output has 10 to 40 fF of node capacitance
(from an AC analysis of comparator and level_down at tt), so its whole swing
moves about 70 fC, and a level_down node moves a few fC. Every such node then
lies inside the tolerance, the truncation-error control never shortens a step
for it, and the decision lands inside one long step. At ngspice's default of
10 fC the seed-11 edge was taken in steps of 0.2 to 0.5 ns, and the same
14 us ran through at 10, 20, 30 and 50 fC. One failed step was enough to end
a run, because every retry also failed down to 1.25e-18 s. This was not
traced into the simulator.

The circuit makes such edges common but is not their cause. When the
residual rests near a threshold, which the balance loop makes the normal case
at a cycle end, the comparator decides slowly. In one-cycle runs of
benches/cycle_end.sp at fast_hot, a rest 0.08 mV below the threshold left
comp_hi's output at 3.30 V 10 us after the phase end, and within about 20 uV
of the threshold the output was still between 0.4 V and 3.4 V at the end of
the 45 us that were simulated. The logic takes the window 75 us after the
phase end through two flops, and either level is a correct decision that
close to a threshold. The same one-cycle bench run from seed 34's state (code 62, trim 0, start
32.183 mV) followed the failing run's electrode to 3 uV and its steps to
2 ns up to the failing step, and then ran through with that step cut to
38 ns, so a stop also depends on the run's history.

The cycle benches (channel, abort, residual, residual_top, residual_low and
cycle_end) now run at ngspice's default charge tolerance of 10 fC, with the
1 us step cap of note 14. A tolerance of 50 fC, below the swing of a
comparator output, was tried first. Ten cycles of the residual bench at tt
took 187 s of CPU at 10 fC and 136 s at 50 fC with four runs at once, and
191 s at 10 fC and 128 s at 0.1 pC with six at once, and the residual of
every cycle agreed within 0.1 uV. At 50 fC every case of ``make cycle-sweep``
ran through, but three runs stopped at a clock edge (note 16), so it was not
kept.


16. Cycle runs stopping at a clock edge
=======================================

At a charge tolerance of 50 fC, seeds 11 and 9 of ``make residual-mismatch``
stopped at 8.720 ms and 10.920 ms, each exactly at the clock edge that ends
an anodic phase, with ngspice naming the logic input node source_on or
source5. A run of .ci/run on a clean clone at the same tolerance lost
residual_top at slow_cold at 11.805 ms, at the edge that closes the sink bits.
A rerun of seed 11 with the logic nodes saved showed the last accepted point
1 ns after the edge, where d_cosim hands the new logic outputs to their
bridges, and nothing in the circuit had yet moved. The comparators played no
part. Seed 42 of the run with tap capacitors in note 14 stopped at an anodic
phase end with ngspice naming source_on, at 0.1 pC, which fits the same
fault. Seeds 9 and 11 ran through at 10 fC (32.82 and 33.07 mV).

At 10 fC the case ss_passives_bcs of ``make cycle-sweep`` stopped at
9.605 ms, at the clock edge that closes the sink bits before the cathodic
phase of cycle 49. Its deck, run again alone in a folder of its own, stopped
at the same point after the same 57,884 time points, so a stop is fixed by
the deck and does not come and go between runs. The last accepted points were
9.6049 ms and 9.605 ms (the pacing breakpoints 0.1 us before and at the
edge), 0.333 ns after the edge (d_cosim cut the step to a third of its 1 ns
output delay on finding the new logic outputs within it), and 1 ns after the
edge, where the outputs reached their bridges. The electrode stood 11.2 mV
above mid-supply and nothing in the circuit had moved. The step that ngspice
reported, 1.25e-18 s, is one eighth of its least step of 1e-17 s (1e-11 of
the 1 us cap), and ngspice cuts a step by eight when Newton iteration fails,
so every attempt from that point failed to converge down to the least step,
and no node was named. At 1e-17 s a bridge output moves by about 20 nV, so the
circuit's equations are not what fails. ngspice's stop and resume were tried
on the same deck, to rerun the edge with a higher iteration limit and looser
absolute tolerances, but the stop condition added a time point of its own
and every resumed run failed at once, so that test could not be made.

The stop therefore lies in the simulator's handling of the logic outputs at
the instant they reach their bridges, and was not traced further into
d_cosim or XSPICE. It is rare: each run meets 360 such edges, and at 10 fC
it struck one of the 18 sweep cases, none of the 51 runs of ``make
residual-mismatch`` (doc/cycle_sweep.md and doc/residual_mismatch.md list
every run) and none of the nine 60-cycle runs of .ci/run on 2026-12-24.
Three attempts are recorded: the pacing breakpoints at and before each edge
(note 11), a tolerance of 50 fC, and the default of 10 fC. The case stays in
the sweep as a listed miss and on signoff/pending.

17. Model operating point with no value
========================================

The first model runs stopped before time zero, with every model node at
not-a-number. The DAC and op-amp modules scaled their logic thresholds by
V(dvdd), and ngspice starts its operating-point search from zero on every
node, so the first evaluation divided by zero. Each input now switches over a
fixed width of 20 mV about half of dvdd, and no equation divides by a node
voltage.

18. Model phase charge that did not follow its delay
====================================================

The first calibration moved each side's delay by the missing charge and ran
the cycle again, but the model's charge barely moved, and after two rounds it
was still 1.2 pC short on the sink side and 1.1 pC on the source side. Three
causes were found. The soft corners of the op-amp's current share left 0.7 %
of the current flowing at rest, because its state rested exactly at the ends
of the swing. The charge was read by summing the current over the simulator's
time points, which step over a 6 ns edge. And the logic clears the bits
together with the on line, so a negative delay, which ends the phase late, was
cut off by the bits. The state now rests 5 % beyond either end of its swing,
each DAC holds its bits for 100 ns before they fall, and each phase charge is
read from the electrode's steps between the phases. The calibrated charge then
lies within 0.02 pC of the transistors' at tt and fast_hot.

19. CI longer than its 30 minutes
=================================

With the model, agreement and flow benches in place, .ci/run on a clean clone
took 37.5 minutes and 266 minutes of CPU on eight cores with nothing else
running (2026-12-24), and 48.9 minutes in an earlier run that shared two cores
with a separate timing run. Ten 60-cycle transistor runs (the three
residual benches at three corners, and the agreement bench) take about 22
minutes of CPU each, so they alone need 28 minutes of eight cores. About 75 %
of their CPU goes into evaluating the PSP devices, so it follows the number of
Newton iterations, and most time points fall in the first microseconds after
each logic edge.

Two ways of cutting the iterations were measured on copies of the generated
decks (``signoff sim ... --out``, sink array extracted, other blocks
schematic), with the results in the following table. The tolerances were set
in the deck, the 1 us step cap, gear integration, xtrtol=7 and the charge
tolerance of 10 fC kept.

========================= ========= ============== =============== ====================
Setting                   Corner    CPU, 60 cycles Accepted points Result
========================= ========= ============== =============== ====================
reltol 1e-4 (as built)    tt        1193 s         73,229          ran through
reltol 3e-4               tt        851 s          54,293          within 0.43 uV
reltol 3e-4               fast_hot  878 s          54,797          within 0.80 uV
reltol 3e-4               slow_cold 837 s          53,630          within 0.49 uV
reltol 5e-4               tt        745 s          47,084          within 0.83 uV
reltol 5e-4               fast_hot  727 s          47,508          within 0.68 uV
reltol 1e-3               tt                                        stopped at 6.72 ms
reltol 1e-3               fast_hot                                  stopped at 120.3 us
========================= ========= ============== =============== ====================

ngspice scales its charge tolerance by reltol, so reltol 1e-3 at 10 fC acts
like the 0.1 pC that made runs stop in notes 14 and 15, and 5e-4 like the
50 fC of note 16. Both stops came 0.3 us after an anodic phase end. Step cap,
bridge edges, iteration limits and the integration order gave little or
nothing. reltol 3e-4 would cut each run by about 29 %. Scaled by CPU, that would bring
the 37.5 minutes near 29, but the setting must first run through the cycle
sweep and the 50 mismatch seeds, about 18 hours of CPU, before it can be
trusted, since a stop at this level is rare. It is not adopted yet, and the
CI time stays on signoff/pending.

20. Source array 0.35 % high once drawn in two fingers
======================================================

The source unit (16 / 3 um source, 24 / 1 um cascode) was drawn with two
fingers a device, so the unit keeps the sink unit's aspect. Extracted, the
source DAC gave 0.481 % at code 63 and tt against 0.130 % on the schematic,
with every bench input the same. Splitting only the schematic's unit source
into two fingers gave the same 0.481 %, so the 8 um fingers carry about
0.35 % more current than the single 16 um device of the bias block that they
mirror (a narrow-width shift of a fraction of a millivolt, at gm/Id near 10).
The unit source and cascode now carry ng=2 in design/source_array.sp, and so do
the five reference units and the four single-unit sources of design/bias.sp,
so every mirror again copies a whole unit as drawn. The drawn array then gives
0.130 % at tt, 0.068 % at slow_cold and 0.300 % at fast_hot, within 0.00001
percentage points of the schematic.

21. No operating point for the drawn source array with the sparse solver
========================================================================

The first run of ``signoff run signoff/source_array.toml`` gave no figure at
slow_cold: ngspice's operating point reported a singular matrix at the
compensation node of the source op-amp, gmin and source stepping failed, and
the transient operating point stopped with a time step too small. The schematic
converged at the same corner. The source array has no substrate tap, so the
extracted netlist carries an untied substrate node, which sign-off ties to
ground through 1 mOhm. With that resistor raised to 1 Ohm in a copy of the deck
the sparse solver converged, so the likely cause is the pivoting of the sparse
solver beside that conductance. The configuration now uses KLU, as the channel's
configuration always has, and the operating point converges at every corner
with the same result as the schematic (0.0678 % at slow_cold).

22. Operating points lost once each source unit was its own instance
=====================================================================

With both arrays extracted, the stability bench found no operating point at
tt and fast_hot (Newton iteration, gmin and source stepping and ngspice's
transient fallback all failed), and the linearity bench's DC sweeps lost their
operating point in 40 of 50 mismatch samples at tt. Both had run through with
the source array as one device a bit (m=2^k). A stricter pivot threshold
(pivrel 0.1 or 0.5) and node sets from a converged solution helped at one
corner and not at another. Dropping the extracted junction areas helped the
stability bench at tt but not the linearity bench (12 of 16 samples still
failed). On the schematic, 16 mismatch samples of the linearity sweeps failed
in 7 with the source units as separate instances and in 1 with only the bias
block's two-finger devices changed, against none before either change, so the
separate unit instances, which the drawn array needs for LVS and for a
mismatch draw of its own in each unit, make the sweeps' Newton iteration
fragile. Lowering the bias at the code changes to 1 uA, one sweep over both
DACs, a lower or higher bias at the hand-over and bringing the source in one
bit at a time each left samples that failed.

The stability bench now takes each operating point from a 20 us power-on
transient in steps of at most 10 ns (ngspice's optran, with Newton iteration,
gmin and source stepping skipped). At tt, slow_cold and fast_hot it gives the
same operating point as Newton iteration where that converges (xp within
1 uV) and runs at all three corners, at about 30 s of CPU time an operating
point. The linearity bench is the transient of note 13 again, which steps the
codes in time and ran through in 16 of 16 samples at tt, with code currents
within 0.0011 LSB of the DC sweeps in a sample where both ran.

23. Cycle runs at fast_hot stopping at clock edges on both extracted arrays
===========================================================================

With both arrays extracted, ``make cycle-sweep`` lost three of its 18 cases
to a time step too small: fast_hot_code63_plus3 and fast_hot_code32_minus3 at
2.72 ms and ff_passives_wcs at 6.12 ms, each at the clock edge that ends an
anodic phase (doc/cycle_sweep.md). The 15 other cases, tt, slow_cold and the
three other range crossings among them, ran through. The three 60-cycle rows
of signoff/stimdriver.toml at fast_hot, run alone with ``signoff sim
signoff/stimdriver.toml BENCH --corner fast_hot``, also stopped: residual at
0.320001 ms, residual_low at 2.72 ms and residual_top at 5.52 ms. As in
note 16, each stop came 1 ns after a clock edge, where the logic outputs
reach their bridges, and ngspice named no node ("cause unrecorded").

The deck of the residual row at fast_hot, cut to 330 us, stopped at the same
0.320001 ms in 105 s of CPU, and served for the tries in the next table, each
a copy of that deck with one change.

=========================================== ==================================
Change                                      Result
=========================================== ==================================
none                                        stopped at 0.320001 ms
trapezoidal integration                     stopped at 0.120001 ms
d_cosim output delay 10 ns (from 1 ns)      stopped at 0.06501 ms, 10 ns after
                                            the edge that closes the source
                                            bits
substrate tie of the source array 1 Ohm     stopped at 0.120001 ms
(from 1 mOhm)
sparse solver in place of KLU               stopped at 0.120001 ms
gmin 1e-11                                  stopped at 0.120001 ms
100 fF at each level_up input, after the    stopped at 0.120001 ms
1 kOhm (a 100 ps RC)
no xtrtol setting                           stopped at 0.005001 ms
bridge edges of 1 ns (from 0.5 ns)          stopped at 0.120001 ms
bridge edges of 2 ns                        ran through 330 us, and 1.25 ms
bridge edges of 5 ns                        ran through 1.25 ms
=========================================== ==================================

Every stop again fell exactly one output delay after a clock edge, and a
change far from the logic (the substrate tie) moved it from one edge to
another, so the stop lies in the hand-over from d_cosim to the bridges and
not in the circuit, as note 16 found. Only a slower bridge ramp removed it.
The bridges of benches/balance_logic.inc now ramp in 2 ns. A logic output of
the kit's cells ramps faster than that into its level shifter, so each
level_up now switches up to about 2 ns later, against clocks of 5 us. Both
edges of a phase move alike, so the phase charge should not move. In the
runs of .ci/run on 12a3902 and bad1dc3 the channel bench gave a charge error
of 0.136 % (tt), 0.073 % (slow_cold) and 0.301 % (fast_hot) with the 2 ns
ramps, against 0.11 % to 0.20 % at the four range crossings with the 0.5 ns
ramps (doc/crossings.md).

The cycle sweep, run again with the 2 ns ramps at commit 82d5fcb, ran 17 of
its 18 cases through, the three that had stopped among them, and lost
elec10k_code8_plus2 at tt at 8.605 ms, 1 ns after the clock edge that sets
the sink bits of cycle 44 (doc/cycle_sweep.md). That case had run through
with the 0.5 ns ramps. The stop is of the same kind, so the slower ramp made
it rarer and moved it, and did not remove its cause.

24. A linearity sample with no operating point
==============================================

In the run of .ci/run on a clean clone of commit 12a3902, mismatch sample 33
of the linearity bench (a transient since note 22) found no operating point.
Newton iteration, gmin stepping and source stepping failed, and so did
ngspice's fallback, a 10 us power-on transient in 100 ns steps, with
ngspice naming node ibias. Sample 36 reached its point only through that
fallback, and the 48 other samples by gmin stepping. The same deck with the
fallback set to 20 us in 10 ns steps (``optran 1 1 1 10n 20u 0``) reached
its operating point and ran through. The bench now sets that fallback, so a
sample whose Newton iteration converges is unchanged. A sample that starts
from a power-on transient shows more drift (the third quarter of a step
against the last) at the sink's code 1: 0.061 LSB in sample 33 with the new
fallback, and 0.169 LSB in sample 36 with ngspice's default one, against
about 0.002 LSB from a Newton operating point,
because a node left floating at code 0 starts from the transient's value. In sample 1, started both ways, the
code-1 sink current differed by 0.0025 LSB and no other code current by more
than 0.0001 LSB.

25. Model bench losing its logic in a folder with capitals
==========================================================

In the run of .ci/run on a clean clone of commit bad1dc3, made in a folder
whose name held capitals, the model and agreement benches stopped with "one
cycle holds 0 cathodic and 0 anodic phases". The characterisation decks named
the logic image by its absolute path in the d_cosim model line, ngspice folds
model parameters to lower case, and Icarus then found no such file. The run
went on with the logic absent, because the messages that say so ("Unable to
open input file", "mismatched XSPICE/co-simulator input counts") were not
among the failures that the model code looks for. The run before it, in a
folder named in lower case, had passed. The model code now links the logic
image into each run folder and names it there, and it fails a run on either
message.

26. No window trip points at slow_cold on both extracted arrays
================================================================

With both arrays extracted, the model bench found no figures at slow_cold in
either run of .ci/run on 2026-12-25 (commits 12a3902 and bad1dc3). Its window
characterisation (benches/window_trip.sp) takes the idle channel's operating
point, and there Newton iteration, gmin stepping and source stepping all
failed, while the deck had turned ngspice's transient fallback off so that a
sweep could not pass on a transient point. The deck now lets the operating
point and the first point of each sweep come from a 20 us power-on
transient in 10 ns steps. The sweep points after it are still solved by
Newton iteration from the point before. Run alone on the failing deck, it
found the upper trip point at 27.244 mV above mid-supply at slow_cold.

27. Cycle runs cut off by the sign-off time-out
===============================================

On both extracted arrays a 60-cycle run takes about 40 minutes of one core
(doc/cycle_sweep.md), against about 22 with only the sink array drawn. In the
run of .ci/run on a clean clone of commit bad1dc3 the channel's twelve
workers shared eight cores, so the three runs of residual, started first
beside the 50 linearity samples, reached the sign-off's default time-out of
60 minutes at about 41 minutes of CPU each, and were stopped with no figure.
No run had reported an error before it was stopped. The runs of
residual_top and residual_low, started later, ended just inside it. signoff/stimdriver.toml now sets
patience = 2, which doubles every tool's time-out. The CPU of these runs is
the matter of the CI time on signoff/pending.

28. Where a 60-cycle run spends its time points
===============================================

The residual_top run at tt of .ci/run on a clean clone of commit bad1dc3 (both
arrays extracted) took 72,287 time points in 55 minutes of wall time on shared
cores. The tt cases of the cycle sweep on both arrays took 30 to 44 minutes of
one core each (doc/cycle_sweep.md), and with only the sink array drawn a run
took 73,229 points in 20 minutes (note 19). The number of points hardly
moved, and the CPU of each point about doubled. The two
extracted arrays hold 827 devices, 234 of them dummies with every terminal on
one net, against 169 device lines in the two schematics. ngspice evaluates a
dummy as it evaluates any other device.

The points of cycles 6 to 59 fall as in the following table. A phase edge is
the clock edge at which a bit or an ``on`` line changes, six in a cycle.

================================================ ================
Where                                            Points a cycle
================================================ ================
0 to 3 ns after a phase edge (d_cosim and ramps)  136
3 ns to 20 ns after a phase edge                  479
20 ns to 1 us after a phase edge                  310
Rest of the six clocks that hold a phase edge      95
The 34 other clocks, window decisions included     184
Total                                             1,205
================================================ ================

About three quarters of the points therefore resolve the first microsecond
after the six phase edges, where the level shifters and switches settle after
the bridges' 2 ns ramps and the steps fall to about 10 ps. The 1 us step cap
can account for at most the last two rows, 23 %. This profile was read from
the time vector that the run wrote, and no setting was changed to make it.

29. The clock-edge stop of the cycle sweep on trimmed decks
===========================================================

The case elec10k_code8_plus2 of ``make cycle-sweep`` (tt, cathodic code 8,
trim start +2, 10 kOhm and 47 nF) stopped at 8.605 ms, 1 ns after the clock
edge that sets the sink bits of cycle 44 (note 23). Its deck, copied from the
sweep's run folder and cut to end at 8.62 ms, stopped at the same instant in
1640 s of CPU, so the stop is fixed by the deck. Decks that start at cycle 43
instead, from the residual and the anodic code that the run had there
(residual 26.84 or 26.87 mV, anodic code 8 or 7, three or five cycles, 94 to
151 s of CPU each), all ran through the edge at which the whole run stopped.
A deck trimmed at its start therefore does not bring the stop with it, and
each try had to run the 8.6 ms before the edge.

The tries on the deck cut at 8.62 ms, each a copy with one change, gave the
results in the following table.

============================================ ================================
Change                                       Result
============================================ ================================
none                                         stopped at 8.605 ms (1640 s)
d_cosim output delay 0.2 ns (from 1 ns)      ran through 8.62 ms (1664 s)
bridge ramps of 5 ns (from 2 ns)             ran through 8.62 ms (1696 s)
100 fF at each level_up input, after its     ran through 8.62 ms (1694 s)
1 kOhm (a 100 ps RC, as a logic output has)
============================================ ================================

The same three copies, run over the whole 12 ms, each ran all 60 cycles
through in 2472 to 2534 s of CPU, with a largest residual of 32.230 mV and
anodic code 8 at the end, as the case gave with the 0.5 ns ramps
(``python3 -m stimdriver.post residual`` on each run's residual.txt). Each
change moves every time step, and in note 23 such changes moved a stop from
one edge to another, so one case that runs through shows only that its stop
is gone. None of the three has run over the whole sweep, the 50 mismatch
seeds or the sign-off benches. ngspice's XSPICE settings were not varied
again, since note 23 records the tries of xtrtol.

Of the three, the 100 fF load was adopted, because a logic output drives such
a wire to each level shifter and the bench had none. It sits in
benches/balance_logic.inc on the 17 outputs that reach the channel, so every
bench that runs the logic has it. With it, ``make cycle-sweep`` ran all 18
cases through on 2026-12-25, nine at once, elec10k_code8_plus2 with
32.230 mV, and every case gave the same largest residual to 0.001 mV as the
sweep without it. Its CPU per case was 18 to 29 % above that sweep's. The
channel bench, run with and without the load side by side on an otherwise
idle machine, took 99.9 and 100.3 s of CPU, and the residual bench cut to
ten cycles, run the same way, took 357 and 350 s with 12219 and 11859 time
points. The load therefore costs about 2 % of a cycle run. The clean-clone
run of .ci/run with the load took 690 CPU minutes, against 619 without it
earlier that day, and the rest of that difference, like the rest of the
sweep's, was not traced. ``make crossings``
ran its 40 runs with the load, each with exit 0 and every row met.
``make residual-mismatch`` has not been rerun with it.

30. CI time against the cost of one time point
==============================================

The CI time was attacked a third time on the decks of the residual row that
the clean-clone run of commit 3e40a0b wrote (both arrays extracted), cut to
two or four cycles and run with ngspice's ``rusage all``. A two-cycle run at
tt took 116 s of CPU in all. Its operating point took 35 s (4,972 Newton
iterations, through the transient fallback), and its transient 79 s, of which
66 s went into loading the devices, 6 s into factoring and 2 s into the
truncation error. The transient took 3,280 time points, 788 of them rejected,
at 3.4 iterations a point. Copies of the same deck without the 234 dummy
devices, whose terminals all sit on one net, and without the 3,123 extracted
capacitors, made for this profile only, cut the load time by 21 % and 7 %.
Without the dummies the run took exactly the same points and iterations.

Copies of the four-cycle deck, eight at once on an otherwise idle machine,
gave the results in the following table. Each changes one setting.

======================================= ========= ==============================================
Setting                                 Corner    Transient CPU, points accepted and rejected,
                                                  Newton iterations
======================================= ========= ==============================================
as built (reltol 1e-4, 1 us step cap)   tt        140.7 s, 4,988 and 1,427, 21,469
step cap 5 us                           tt        138.8 s, 4,438 and 1,433, 20,404
itl4 40 (from 10)                       tt        143.5 s, 4,988 and 1,427, 21,469
maxord 3                                tt        145.1 s, 4,988 and 1,427, 21,469
reltol 3e-4                             tt        no operating point (time step too small at
                                                  the first time point of the fallback)
reltol 3e-4 and step cap 5 us           tt        no operating point, as above
as built                                fast_hot  149.9 s, 5,025 and 1,347, 21,900
reltol 3e-4 and step cap 5 us           fast_hot  105.0 s, 3,232 and 958, 15,613
======================================= ========= ==============================================

The step cap adds only cheap points in the idle stretches, no time point was
rejected for want of Newton iterations, and ngspice's gear ignores maxord 3 here.
reltol 3e-4 still cuts a cycle run by 30 %, but on both extracted arrays it
loses the operating point of the residual row at tt, which it kept in the
trial of note 19 with one array drawn, so it cannot be adopted as it stands.

A 60-cycle run at tt therefore needs about 35 s of one idle core a cycle, or
2,100 s with its operating point, and CI holds ten of them (the nine
residual rows and the agreement bench's transistor run). They alone need
44 minutes of eight cores, and in the run of 3e40a0b the planted faults ran
for another 21 minutes after the rows (``signoff run`` takes them in turn),
and 18 minutes in the clean-clone run of d1029d8, which took 101.2 minutes
in all.
No solver setting that keeps the figures brings this under 30 minutes. That
needs fewer device evaluations a time point, about half as many, which only
a redrawn array with fewer devices could give (the units as one finger, and
dummies shared by neighbouring units), and that has not been tried.

31. CI time on two cores: reference decks and tolerances
========================================================

A machine of the project's kind has two cores, and there the 685 CPU minutes
of the clean-clone run of .ci/run of d1029d8 would take about 5.7 hours
against a landing limit of 120 minutes. Each change made to cut the CPU of
the channel's simulations is first run on two reference decks, and it is
taken into the benches only where both keep their figures within the
tolerances of the following table. The reference decks are the residual
row's deck at tt cut to its first 10 cycles (2.016 ms) and one linearity
sample at tt without mismatch, both as ``signoff sim`` writes them with both
arrays extracted by Magic, and each is run with ngspice's ``rusage all``. A
change to the stability bench or the model bench is held to that bench's own
figures at tt.

=============================== ==============================================
Figure                          Tolerance against the reference run
=============================== ==============================================
Every cycle-end residual        0.05 mV
DNL and INL of each DAC         0.001 LSB
Code-60 mismatch                0.001 percentage points
Phase margins                   0.1 degree
Model residual and agreement    0.05 mV
=============================== ==============================================

A solver setting looser than the reference's is taken only after ``make
cycle-sweep`` has run all its cases through with it, since a setting that
keeps the reference decks can still stop a case that they do not hold
(note 19).

32. Array fingers merged, Newton operating points and reltol 3e-4
=================================================================

Magic extracts every finger of the drawn arrays as a device of its own: both
fingers of each source unit's source and cascode, each finger of the steering
switches, and 234 dummies whose terminals all sit on one net, 827 devices in
all. ``layout/extract_merged.py``, which ``make all`` runs, extracts the same
GDS with Magic, capacitance only, and joins the fingers that share every node
and size into one instance with m. It gives 203 and 218 instances, the counts
that LVS reports, and 1,913.6 fF and 2,454.9 fF of wiring capacitance, equal
to sign-off's own extraction to 1e-12. Sign-off matches both netlists with the
schematics, and signoff/stimdriver.toml names them as the arrays' extraction.
Magic's own merge (``ext2spice merge conservative``) gave the same instances
but kept the first finger's junction areas for all m, which overstated the
shared diffusions of the steering switches, so the script sums the areas and
perimeters on each node instead.

The kit scales each mismatch draw by 1/sqrt(m w l), so an instance of two
8 um fingers draws as the schematic's ng=2 device of 16 um. In a mismatch
sample of the linearity bench at tt, the expanded netlist gave each of the
55 sink and 60 source unit sources whose line ngspice printed whole its own
threshold shift, with an rms of 1.05 mV (sink, 1.01 mV expected) and 0.64 mV
(source, 0.65 mV expected).

The reference decks of note 31 and the stability bench at tt, run side by side
on eight cores with nothing else, gave the results in the following table.

===================== ============================= ======== ====================== ================================
Deck                  Netlist and settings          CPU (s)  Operating point        Figures against the reference
===================== ============================= ======== ====================== ================================
residual, 10 cycles   Magic's fingers, reltol 1e-4  383      power-on fallback      reference
residual, 10 cycles   merged, reltol 1e-4           238      gmin stepping          every cycle end within 0.039 mV
residual, 10 cycles   merged, reltol 3e-4           174      gmin stepping          every cycle end within 0.039 mV
linearity, one sample Magic's fingers               141      gmin stepping          reference
linearity, one sample merged                        88       gmin stepping          DNL and INL within 0.00002 LSB
stability             Magic's fingers, transient    405      power-on transient     reference
stability             merged, transient             258      power-on transient     every margin to its last digit
stability             merged, Newton first          86       gmin stepping (11)     margins within 0.003 degree
===================== ============================= ======== ====================== ================================

The residual of the merged deck drifts from the reference by 0.004 mV a cycle
because its operating point differs, not its netlist. On Magic's fingers
Newton iteration, gmin stepping and source stepping all fail at tt and the
point comes from the power-on fallback, which leaves the summing nodes xn and
xp, floating while the output stages are off, at 0.662 V and 2.623 V. On the
merged arrays gmin stepping converges to the DC solution, 0.888 V and
2.400 V, and no other node differs by more than 30 uV. Two-cycle decks with
only some devices merged gave the results in the following table.

================================= =================== ============================
Devices merged                    Operating point     Residual after two cycles
================================= =================== ============================
none (Magic's fingers)            power-on fallback   reference
dummies only                      power-on fallback   equal
none, every instance given m=1    power-on fallback   equal
sink array only                   gmin stepping       0.0068 mV lower
source array only                 gmin stepping       0.0068 mV lower
both arrays                       gmin stepping       0.0068 mV lower
================================= =================== ============================

In the clean-clone run of .ci/run of 98199c2, every operating point of the
channel's benches came from gmin stepping, the 50 linearity samples' among
them, except 2 of the stability bench's 11 at fast_hot, which came from its
power-on transient.

A merge of the sink array alone cannot change the anodic charge, so the shift
follows the operating point, whose DC solution is now what every channel
bench starts from. The model bench characterises one cycle from that point,
and its fitted source delay moved from -5.37 ns to -2.06 ns, which moved its
residual at tt from 31.189 mV to 31.026 mV. That is more than the 0.05 mV that
note 31 allows a change to the model bench. It is kept, because the bench
itself did not change and the fallback's summing-node voltages are not a
state of the channel. Node sets at xn and xp did not bring Newton iteration
to converge on Magic's fingers, and a full set taken from the merged point
was refused by KLU (no matrix element for one node), so no node set was
taken into the benches.

With the merged arrays and reltol 3e-4, ``signoff sim`` of the three 60-cycle
rows at tt gave 31.039 mV (residual), 31.085 mV (residual_top) and 34.701 mV
(residual_low), against 31.154, 30.1 and 34.7 mV in the clean-clone run of
d1029d8, in 975, 976 and 932 s of CPU each with six such runs on eight cores.
residual_top moved by one step of the loop because a decision near a threshold
moved by one cycle.

Shorter linearity steps gained little. On the merged sample, steps of 2, 1,
0.5 and 0.25 us took 69, 65, 59 and 60 s of CPU with 5,876, 4,626, 3,969 and
3,623 accepted points, since most points fall at the 128 code edges. At 1 us
the source's code 1 lies inside the settling of the phase start and its DNL
read 0.247 LSB, so the step stays 2 us.

33. Settling benches with no operating point at ss, 0 C and 3.6 V
=================================================================

The first ``make crossings`` on the merged array netlists lost the settling
and settling_low benches at ss_cold_high (ss, 0 C, 3.6 V). Newton iteration,
gmin stepping and source stepping failed, and so did ngspice's default
power-on fallback of 10 us in 100 ns steps ("Timestep too small; initial
timepoint", node ibias). Every other bench at every crossing ran with every
row met. With the fallback set to 20 us in 10 ns steps (``optran 1 1 1 10n 20u
0``), as the linearity and window-trip benches already set it (notes 24 and
26), the settling deck found its operating point and gave 0.020 us, 3.91 %,
0.015 us and 0.39 % for the sink and source settling times and peaks, against
0.020 us, 4.39 %, 0.015 us and 0.39 % on the arrays finger by finger. Both
benches now set that fallback. At tt, slow_cold and fast_hot their operating
point comes from gmin stepping, so the fallback does not run there.
