==================================
Stimulator channel: design review
==================================

1. Scope
========

The channel plan was reviewed twice before design work, each time by reviewers
who read only the specification and the plan and worked cases by hand. The
first review gave findings R1 to R9, which were fixed in the plan before any
circuit was drawn. The second review gave cases S1 to S4, which were taken up
while the first whole channel was built. The tables below list each case, its
severity, what was done about it, and the bench or run that covers it, with the
result of that run where one exists. Unless a row says otherwise, every
figure of sections 2 to 6 is from the sign-off run of .ci/run (``signoff run
signoff/stimdriver.toml``) on a clean clone of commit 0ebe832, on the
extracted sink array and the schematic of every other block, and names its
bench and corner; those figures were not restated when the source array was
drawn, and the datasheet holds every row on both extracted arrays. The
figures of section 7 name their run. A figure of the model says so.

2. First review
===============

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - The anodic code integrates the comparator with no damping, so a code
       error of e LSB overshoots by about e(e+1)/2 mV (cathodic 56 with anodic
       63 orbits at 56 mV).
     - serious
     - Anodic code held as cathodic code plus a trim of at most 3 LSB, loaded
       from trim_start at reset and kept over amplitude changes.
     - Logic bench cases for cathodic steps 30 to 40, 62 to 54, 62 to 20 and
       20 to 62, trim starts of -3 and +3 and starting residuals of +-63 mV,
       also over 300 cycles: worst 38.2 mV, no failure. make model-cycles
       (doc/model_cycles.md, model characterised at tt): the four amplitude
       steps, both trim starts and both starting residuals over 2000 cycles,
       worst 34.8 mV after entering the window.
   * - R2
     - With no code above 63 a weak source DAC cannot be balanced at full
       scale.
     - serious
     - Three balance-only source units carry anodic codes 64 to 66. The
       systematic source-to-sink ratio is held within 1 %.
     - Bench residual_top (cathodic 63, trim start +1): 27.6 to 33.5 mV over
       the three corners. Bench fullscale puts the sink within 0.07 % and the
       source within 0.30 % of 126 uA at every corner, so the ratio is well
       inside 1 %. make model-cycles with the source 0.6 % weak at code 63
       over 2000 cycles: 30.7 mV (model, characterised at tt).
   * - R3
     - stim_en falling in mid-cycle strands charge, and a running update winds
       the code up while disabled.
     - serious
     - stim_en acts at the cycle boundary only, the started cycle completes,
       the counter idles and the trim is frozen while disabled, and reset
       idles the counter.
     - Logic bench cases with stim_en falling at clocks 5, 10, 15 and 30 and
       rst_n asserted mid-phase: no failure. Bench abort at tt: 21.2 pC net
       over two complete cycles, no phase after the aborted cycle.
   * - R4
     - At power-up the level shifters hold an undefined state for the 1 ms that
       dvdd is late, which could put 64 uA into the electrode.
     - serious
     - A dvdd-valid detector (pok) in the bias block clamps both output cascode
       devices off until dvdd is valid.
     - Bench powerup at slow_cold and fast_hot, shifters started both ways:
       0.36 and 0.44 pC. The bench also showed the level shifters floating
       while dvdd was absent, so each now holds its latch off until pok
       (doc/failures.rst, note 8).
   * - R5
     - A gate clamped to the rail in idle must slew about 1.3 V at the next
       phase and misses the 2 us settling row.
     - serious
     - In idle the op-amp regulates a replica of the output device instead of
       the summing node, so the gate stays at its code-63 level.
     - Bench settling, timed from the on line's edge through level_up: 0.020
       to 0.021 us (sink) and 0.012 to 0.014 us (source) over the three
       corners. Each bit now closes a clock before its phase (case F1), so
       the replica sets the output gate for the code before the phase.
   * - R6
     - The 3 % charge rows leave no room for edge charge when the static error
       is near 3 %.
     - serious
     - Static full-scale error held to 1.5 % and edge charge to 0.5 % a phase.
     - Bench fullscale at tt: 0.04 % sink, 0.13 % source. Bench channel
       (charge_error_pct, which includes the edges): 0.13 % (tt), 0.07 %
       (slow_cold), 0.30 % (fast_hot).
   * - R7
     - A model that takes only DC currents misses the agreement row, since the
       two sides lose different charge at their edges.
     - serious
     - Each side's charge per phase is characterised from one transistor cycle
       at the bench's corner (cathodic 62, anodic 63), and the model's delay on
       each side is set so that its phase charge equals the transistors'.
     - Bench model (``signoff sim``, 2026-12-24) prints both charges side by
       side: after calibration they differ by 0.016 pC at most over the three
       corners, against about 100 pC an LSB. Its residual lies within
       0.012 mV of the transistor residual bench at every cycle end at
       slow_cold and fast_hot. Bench agreement at tt:
       agreement.residual_delta_mv 0.0084 mV against 5 mV.
   * - R8
     - The 60-cycle transistor run may not fit the CI budget.
     - serious
     - The clock is an event-domain source, every logic output reaches the
       channel through a bridge with a 0.5 ns edge and 1 kOhm.
     - One 60-cycle run at tt on the extracted sink array, on one core, with
       /usr/bin/time, at ngspice's default charge tolerance: 1401 s
       (residual), 1424 s (residual_top) and 1350 s (residual_low), with six
       runs at once on eight cores (2026-12-24). An earlier timing run at
       0.1 pC gave 595 to 621 s, near the 10 minutes planned, but runs
       stopped (doc/failures.rst, notes 14 to 16). The benches that did not
       change took 10 to 46 % longer in the later run, so the two differ in
       more than the tolerance. Two more faults of the co-simulation had to be handled
       (notes 7 and 11). The time of .ci/run is in the README.
   * - R9
     - The stretch budget counted one cycle of overshoot, and the window moves
       with the supply (+-27.3 mV at 3.0 V, +-32.7 mV at 3.6 V).
     - minor
     - Comparator offset sigma of 1 mV, two cycles of overshoot counted.
     - Bench window: offset sigma 1.17 mV over 20 samples at tt. make
       residual-mismatch (50 seeds at fast_hot, doc/residual_mismatch.md):
       every seed ran through, worst 35.3 mV, spread 14.5 to 35.3 mV,
       sigma 3.4 mV, none above 40 mV.

3. Second review
================

The cases of the second review are listed in the following table. Each was
checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - Both 60-cycle benches start at trim +1 and never reach the lower
       threshold, so a dead lo path passes every transistor row.
     - serious
     - A third 60-cycle bench starts at trim -3, so the residual must cross
       the lower threshold and lo must raise the trim.
     - Bench residual_low at every corner, rows residual_low (max 50 mV) and
       residual_low_trim (the anodic code must rise): 32.0 to 35.5 mV, and
       the code rose from 59 to 62 at each corner.
   * - S2
     - After an amplitude change from 63 to 3 and back, with the anodic charge
       3.9 % low and the window at +-32.7 mV, the undamped trim ends at -3 and
       the residual overshoots to about -53 mV.
     - serious
     - When the residual re-enters the window, the logic takes back half of the
       trim steps made outside it, rounded toward zero.
     - Logic bench damping cases, comparator offsets 0 and +-3 mV: worst
       40.0 mV (48.7 to 51.6 mV without the take-back). make model-cycles,
       code 63 to 3 at cycle 400 and back at 800, source 3.9 % weak, window
       at +-32.7 mV, 2000 cycles: 37.4 mV (model, characterised at tt).
   * - S3
     - Cathodic code 0 gave anodic-only pulses and wound the trim to -3.
     - serious
     - At code 0 both phases stay off and the trim is held. The trim is not
       stepped further once the anodic code is clamped at 0 or 66.
     - Logic bench cases for code 0 and for both clamps: no failure.
   * - S4
     - One comparator decision that differs between model and transistors
       moves the 60-cycle residual by about 29 mV, far beyond the 5 mV
       agreement row, so 12 pC a cycle of charge error is too loose.
     - serious
     - The model bench must characterise the comparator thresholds and start
       both runs from one stated residual, chosen so that every decision
       clears its threshold by more than the accumulated model error.
     - Bench agreement at tt starts both runs from 0 mV, the start that
       make model-starts found best between -1.0 and +0.4 mV (least margin
       0.122 mV on the model, 0.092 mV or less at every other start). In the
       agreement run (``signoff sim``, 2026-12-24) the transistors' residual
       came no closer than 0.128 mV to either characterised threshold, the
       model's error never exceeded 0.0084 mV, and no decision was unclear
       (doc/model.rst, section 4).

4. Review of the first channel
==============================

The first channel, built at every corner on the schematic, was read as
netlists and as waveforms of the channel bench at tt. One serious fault was
found, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - F1
     - Every phase starts at about 235 uA against 126 uA settled, for 0.1 to
       0.2 us. The unit drains collapse between phases, and the charge that
       the source devices release when the bits close kicks vbn and the
       cascode gate line (doc/failures.rst, note 9).
     - serious
     - Each bit closes a clock before its phase and carries its current into
       the replica of the output device, and a steering pair moves it to the
       summing node at the phase start. The sequence gains a pre-phase clock
       for each side.
     - Rows phase_peak_cathodic and phase_peak_anodic (code 63, bench
       settling), phase_peak_cathodic_worst (code 50) and
       phase_peak_anodic_worst (code 1), the codes with the largest peaks of
       make peak-sweep, and phase_peak_cathodic_low (code 1, bench
       settling_low), each at most 20 % at every corner. Worst: 4.42 % (sink,
       code 63, tt), 4.44 % (sink, code 50, fast_hot), 6.61 % (source, code
       1, tt); 0.37 % at code 63 on the source.

5. Review of the steered unit cell
==================================

The fix of F1 changed the architecture, so the changed plan was read by one
fresh reviewer who had only the specification, the plan and the change. The
reviewer worked quiescent current, power-up, stim_en falling, reset in mid
phase, codes 0 and 1, headroom, the loops and the timing of the steering by
hand. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - T1
     - The output and dump switches take the two outputs of one level
       shifter, whose falling output leads. On the sink side both switches
       are then open for a few ns at the phase start and the units begin to
       collapse.
     - serious
     - The dump gate is an inverter driven by the output switch's gate, so the
       output switch always closes first (doc/failures.rst, note 10).
     - In a trial at tt the gap moved the code-63 sink peak from 4.7 to 5.8 %
       and, through T3, the code-1 source peak from 6.6 to 55 %. The
       phase_peak rows of case F1.
   * - T2
     - The enlarged replica and the closed output switches load the op-amp
       output and the summing node, and the margin at code 1 was estimated
       to fall to 45 to 50 degrees. The loop through the replica was not
       checked at all.
     - serious
     - The stability bench measures the loop while the units dump into the
       replica, at codes 1 and 63, with project rows of 60 degrees at every
       corner.
     - Bench stability, worst over codes 1, 8 and 63: 79.2 degrees (sink)
       and 69.2 degrees (source), both at fast_hot, so the estimate did not
       show. Loop through the replica at codes 1 and 63: 81.6 and 72.9
       degrees, at fast_hot.
   * - T3
     - At code 1 the summing node idles 0.3 to 0.4 V from its regulated
       level, and the single unit's 2 uA must recharge it, estimated at
       11 to 47 % of overshoot.
     - minor
     - The fix of T1 lets the dump node pull the summing node to its level
       during the overlap.
     - Shown at 55 % (source, tt) before the fix of T1. Rows
       phase_peak_anodic_worst and phase_peak_cathodic_low on code 1: 5.5 to
       6.6 % (source) and 1.1 to 1.5 % (sink).
   * - T4
     - If the counter idles at a count whose bits are on, the units dump in
       idle and draw up to 126 uA.
     - minor
     - Every output of the logic is gated with the run state, so no bit is on
       while the counter idles.
     - Logic bench case idle_after_reset_code_63. Bench quiescent runs at
       code 63 with stim_en low: 75.4 uA at tt.
   * - T5
     - The extra devices make each 60-cycle run longer than the 10 minutes
       planned.
     - minor
     - The steering pair moved from the units to one pair a bit, the dummies
       hold a source and a cascode, and the cycle benches use a looser step
       control (doc/failures.rst, note 12).
     - 60-cycle runs of 595 to 621 s of CPU at tt and slow_cold at 0.1 pC,
       against 15 to 22 minutes for the first drawn array, with the time
       step capped at 1 us (doc/failures.rst, note 14). At the default
       charge tolerance that review case F3 needed, 1350 to 1424 s at tt.
       Times in the README.

The reviewer found these cases sound: quiescent current (92 uA planned at tt),
power-up with the pok clamp (under 0.1 pC), stim_en falling in the pre-phase
or in the phase (the cycle completes), reset in the pre-phase clocks, code 0
(no edges), the headroom of the lengthened stack at slow_cold (0.33 V needed,
0.35 V available), the phase-end race between bits and the on line (at most
1.3 pC) and the comparator timing (the decision comes 85 us after the anodic
phase).

6. Review of the drawn array
============================

The channel with the extracted sink array was read as netlists, as the layout
script and its picture, and as waveforms of the channel bench at tt (code 63,
two cycles). F1 was found mended there, with the cathodic start peaking at
131.8 uA and the anodic start at 127.0 uA. Seven residual runs outside the
three cases that CI makes were also made, at other codes, trim starts and
electrodes and at one range crossing. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - F2
     - Each phase end carries a spike of nearly twice the current for about
       3 ns. The output switch gates fall, their charge pulls the summing
       node down (xn from 0.44 to 0.12 V), and the output device draws it
       from the electrode, which dips to 0.43 V.
     - minor
     - None. The spike is the same on both sides, so the net charge is
       small against the 100 pC of one LSB, and the datasheet states it.
     - Channel bench, figures of ``post charge`` that no row limits
       (doc/cycle_benches.rst): at tt the current peaks at 231.9 uA at the
       cathodic end and 245.1 uA at the anodic end, and each end carries
       0.27 pC (cathodic) and 0.30 pC (anodic) beyond a clean stop, counted
       over 0.5 us either side of the edge; 205.1 to 269.7 uA and 0.22 to
       0.32 pC over the three corners.
   * - F3
     - Two of the seven residual runs, and four of the 50 seeds of make
       residual-mismatch, stopped with a time step too small, within a few
       microseconds of a phase edge, so the residual bench gave no figure
       for cases that a user will try.
     - serious
     - The cycle benches ran at a charge tolerance of 0.1 pC, above the
       whole charge swing of a comparator output, so the step control did
       not follow a window decision into its level shifter
       (doc/failures.rst, note 15). At 50 fC runs still stopped at clock
       edges (note 16). Every cycle bench now runs at ngspice's default of
       10 fC, at about 1.5 times the CPU time of 0.1 pC. The thresholds and
       the circuit are unchanged. A rarer stop at a clock edge, in the
       co-simulation (note 16), went once the logic outputs carried the
       100 fF of their wires (note 29).
     - make cycle-sweep (doc/cycle_sweep.md), on both extracted arrays with
       the 100 fF loads: all 18 cases ran through, all within 40 mV, worst
       39.3 mV. make residual-mismatch, before the source array was drawn
       and without the loads: all 50 seeds ran through, worst 35.3 mV. The nine 60-cycle runs of .ci/run are in the README.

7. Review of the whole specification
====================================

The channel as first signed off, with only the sink array drawn, was read as
netlists, layout scripts, the datasheet generator and the logic, with the
logic bench, reset test, flow and planted faults rerun. The findings are
listed in the following table. Those still open are listed on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - W1
     - Every anodic figure (full scale, compliance, DNL and INL, the source
       loop's phase margin and the anodic side of every pulse, residual and
       code-60 figure) came from a source array that had never been drawn,
       although the balancing loop works against the anodic-to-cathodic
       match.
     - serious
     - The source array is drawn on the sink array's grid, in one NWell with
       an n-tap ring (doc/layout.rst, section 3), and every channel bench
       simulates both arrays extracted. Its mirror units in the bias block
       take the two-finger form of the drawn unit (doc/failures.rst,
       note 20).
     - ``signoff run signoff/source_array.toml``, row
       fullscale_anodic_drawn on the extracted array, in the run of .ci/run
       on a clean clone of commit d1029d8, which ended SIGNOFF PASS for
       every configuration: 0.130 % (tt), 0.068 % (slow_cold) and 0.300 %
       (fast_hot) against 3 %, DRC clean, LVS match, and the layout fault
       balance_drain_on_d0 caught by LVS. The channel's rows on both
       extracted arrays, from the same run, are in the datasheet.
   * - W2
     - The datasheet guessed each figure's mark from its name, which turns
       false once the source array is extracted.
     - serious
     - Each row's mark is read from the netlists that its bench included in
       the run (the cells.spice of each run folder), checked against the
       configuration's drawn cells and the netlist column of the run.
     - tests/test_datasheet.py (runs with one and with both arrays
       extracted, a missing netlist record and contradicting records).
   * - W3
     - The flow rows of the datasheet showed their figure names where every
       other row has a sentence.
     - minor
     - Each flow row has a sentence.
     - The datasheet summary.
   * - W4
     - Copies of the datasheet generator changed on purpose (statuses forced
       to met, blank columns and cells, sink and source swapped, the least
       result shown as the worst) passed its tests, and a row that the
       report failed printed as met.
     - serious
     - The generator prints each row's status from the report and fails where
       it disagrees with the worst figure against its limit, fails on a blank
       cell, a missing or doubled corner, a parameter missing at one corner or
       a missing record outside a draft, and names its run by commit and the
       state of the tree, which outside a draft must be clean. Its fixed prose
       is in stimdriver/datasheet_text.rst.
     - tests/test_datasheet.py, 70 tests. Each of the seven changes, and a
       doubled value shown blank, a parameter missing at one corner shown as
       not run and a missing record dropped, was applied to a copy of the
       generator and failed at least one test, as did the sink and source
       labels swapped on the plots and the cathodic end charge alone zeroed.
   * - W5
     - The trim limits of the logic are equality tests on a 3-bit signed
       register, so a held trim of -4 steps to -5 and wraps to +3.
     - serious
     - The trim is read through a clamp to -3 and stepped by ordered
       comparisons, and the take-back is clamped to -3 to +3.
     - Logic testbench case ``held_trim_-4_reads_-3``, which forces the register
       to -4. It passes, and failed 176 checks on the logic before the fix.
   * - W6
     - ``make test`` cannot fail on the logic, since its runners exit 0 on
       failures, and it does not run the reset test.
     - serious
     - Both runners exit 1 on a failure with ``--gate``, and ``make test``
       runs both so.
     - ``make test`` on a copy with the hi_lo_crossed patch applied exited
       with an error after 1,164,143 failed checks.
   * - W7
     - stim_en, cath_code, trim_start and the release of rst_n enter the
       logic with no synchroniser.
     - minor
     - Two-flop synchronisers on ``stim_en`` and on the release of ``rst_n``,
       which still clears every flop at once. The first cycle starts at the
       third clock edge after both, at 15 us in every bench that runs the
       logic. The port table states that ``cath_code`` must be steady across
       the edge that starts a cycle, ``trim_start`` steady from before the
       release, and ``anod_code`` read on ``clk``.
     - The logic bench's synchroniser cases, and every sign-off bench that runs
       the logic.
   * - W8
     - The flow's derate figure passes only by rounding (0.9500007).
     - minor
     - The figure is printed unrounded, and the derate is set to 5.1 %.
     - ``bash flow/run_flow.sh`` printed 5.0999 %.

8. Review of the drawn DAC core and of the CI time
==================================================

The channel with both arrays drawn was read at commit cbd5d3f on a clean clone
with its sign-off run, the datasheet generator, the logic bench and the CI
time. The findings are listed in the following table. The part of W4 that
had the datasheet judge each row's worst figure against its limit was itself a
finding of this review and is withdrawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A clean-clone run of .ci/run needs 685 CPU minutes, so a machine of
       the project's two cores would take about 5.7 hours against a landing
       limit of 120 minutes. The extracted arrays simulate 406 parallel
       fingers and shorted dummies as devices of their own.
     - serious
     - The arrays are simulated from the project's own extraction, each
       device's fingers merged into one instance with m. Operating points
       come from gmin stepping on it, the stability bench tries Newton
       iteration before its power-on transient, and the 60-cycle residual
       benches run at reltol 3e-4.
     - The reference decks of doc/failures.rst, notes 31 and 32, the cycle
       sweep and the crossings, and the CPU of the clean-clone run of .ci/run
       (README section 2). The 30 minutes aimed at stays on signoff/pending.
   * - C2
     - The datasheet generator re-judged what sign-off judges (worst figure
       against limit, missing or doubled corners, DNL and INL recomputed).
     - minor
     - It prints sign-off's own status, figures and corners, and fails only on
       a file that is missing, garbled or from another commit.
     - tests/test_datasheet.py.
   * - C3
     - A wrong limit planted in the corner tables, the logic table or the
       stretch row, and a fixed netlist word in a plot caption, passed every
       datasheet test. The header named a temporary folder of the machine.
     - serious
     - Every printed limit is read from the configuration and every caption's
       netlist words from the run's netlists, and the header names only the
       commit and the state of the tree.
     - tests/test_datasheet.py. Each plant, made on a copy of the generator,
       failed at least one test.
   * - C4
     - The logic bench passed with the synchroniser on ``hi`` and ``lo``, or
       on the release of ``rst_n``, removed.
     - serious
     - Sixteen directed cases time changes of ``hi``, ``lo`` and
       ``trim_start`` against the edges at which the synchronisers pass them
       on.
     - doc/logic.rst, section 6.2. Every copy with a stage removed or added
       failed the cases named there.
   * - C5
     - The flow loaded each logic output with 10 fF, the benches with 100 fF.
     - minor
     - The flow's constraint is 100 fF.
     - The flow bench: no route violation, slack positive at both corners.
   * - C6
     - The residual-mismatch record gave two different sigmas of its seeds.
     - minor
     - The record is written from its seed table with the sample standard
       deviation and states the netlists of its run.
     - tests/test_mismatch_record.py. make residual-mismatch on both drawn
       arrays: 50 of 50 seeds ran through, worst 35.97 mV, sigma 2.16 mV.
   * - C7
     - The documents set no order between ``ibias`` and ``stim_en``.
     - minor
     - The pin table and doc/logic.rst ask that ``stim_en`` rise only once
       ``ibias`` is present.
     - None; a change of the documents only.
