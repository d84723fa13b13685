======================================
Stimulator channel: cycle benches
======================================

1. Design
=========

The cycle benches run the whole channel with its balance logic through
stimulation cycles of 200 us. Each deck includes benches/channel_run.inc,
which places the channel on both extracted arrays and the schematic of
every other block, the logic in d_cosim, the bench sources behind 1 kOhm, and
the electrode (a resistor in series with a capacitor, returned to vdd/2). The
bench releases rst_n at 2 us and raises stim_en at 3 us. Both pass two
synchronising flops, so the first cycle starts at the third clock edge, at
15 us, cycle k starts at 15 us + 200 us (k - 1), and the window is taken at
its end.

The benches that use it are listed in the next table.

============ ======================================================== ==========
Bench        Run                                                      Length
============ ======================================================== ==========
channel      code 63, trim start 0, charge of the second cycle        2 cycles
abort        code 63, stim_en falling at clock 10 of the second cycle 625 us
residual     code 62, trim start +1                                   60 cycles
residual_top code 63, trim start +1                                   60 cycles
residual_low code 62, trim start -3                                   60 cycles
cycle_end    code 62, trim start +1, from start_mv, one decision      220 us
quiescent    stim_en low before the first clock                       220 us
============ ======================================================== ==========

The channel bench prints the charge of each phase of the second cycle
(``q_cath_nc``, ``q_anod_nc``) and its worst error against 6.3 nC
(``charge_error_pct``, the specification's row). It also prints the event at
each phase end of review case F2, which no row limits: ``end_peak_cath_ua``
and ``end_peak_anod_ua`` are the largest current within 0.5 us of the point
where the phase current last falls through half its settled level, and
``end_excess_cath_pc`` and ``end_excess_anod_pc`` the charge in that 1 us
window beyond what a clean stop would carry there. In the run of .ci/run on
a clean clone of commit d1029d8 (2026-12-25), which ended SIGNOFF PASS, on
both extracted arrays with 2 ns bridge ramps, the 100 fF logic output loads
and the input synchronisers, they were 232.0 and 240.5 uA and 0.27 and 0.23 pC at tt, and 205.2 to 250.3 uA and 0.19 to 0.29 pC over its three
corners. The four range crossings of ``make crossings`` (doc/crossings.md,
run on 2026-12-25), on both extracted arrays with the 2 ns ramps and the
100 fF logic output loads, gave 207.8 to 258.7 uA and 0.19 to 0.31 pC. The other blocks were schematics in all of
these runs. Against the 100 pC of one LSB of the
balance step, the net of both ends is small.

cycle_end runs one cycle from a stated residual and prints the residual after
the anodic phase (``rest_mv``) and the trim step that the logic took at the
cycle end (``trim_step``). No row uses it. It serves for design runs near a
threshold.

2. Parameters
=============

Each deck sets its case with the parameters in the next table, and any of them
can be changed with ``--at``, for example ``signoff sim signoff/stimdriver.toml
residual --corner tt --at code=40 --at trim=-2 --at r_elec=10k --at
c_elec=47n``.

========== =========== =====================================================
Parameter  Default      Meaning
========== =========== =====================================================
code       per bench   cathodic code, 0 to 63
trim       per bench   trim start, -3 to +3, loaded at reset
stim_stop  per bench   time at which stim_en falls
start_mv   0           electrode residual at the start of the run (mV)
r_elec     5k          electrode series resistance
c_elec     100n        electrode capacitance
========== =========== =====================================================

3. Solver settings
==================

The benches that run phases share the settings in the next table.

====================== ========= ==============================================
Setting                Value     Reason
====================== ========= ==============================================
method, reltol, klu    gear,     from signoff/stimdriver.toml, for every bench
                       1e-4
reltol of the 60-cycle 3e-4      set in residual, residual_top and residual_low;
benches                          a quarter less CPU, and no cycle-end residual
                                 of a 10-cycle deck moved by more than
                                 0.001 mV (doc/failures.rst, note 32)
trtol (``xtrtol``)     7         XSPICE lowers it to 1, which doubled the run
                                 time and moved the phase charge by 0.002 %
chgtol                 10 fC     ngspice's default; looser tolerances let runs
                                 stop (doc/failures.rst, notes 15 and 16)
step cap               1 us      kept from the mismatch runs of note 14
step pacing            vpace     a breakpoint at and 0.1 us before each clock
                                 edge at which the logic outputs switch
                                 (doc/failures.rst, notes 7 and 11)
bridge ramps           2 ns      with 0.5 ns ramps the runs at fast_hot on both
                                 extracted arrays stopped at clock edges
                                 (doc/failures.rst, note 23)
logic output load      100 fF    the wire to each level shifter, behind the
                                 1 kOhm; without it one case of the sweep
                                 stopped at a clock edge (doc/failures.rst,
                                 note 29)
====================== ========= ==============================================

The operating point of every bench that runs phases is found by gmin
stepping on the arrays as extracted with their fingers merged, at tt,
slow_cold and fast_hot. On the arrays finger by finger it came from ngspice's power-on
fallback, which left the floating summing nodes about 0.22 V from their DC
values (doc/failures.rst, note 32).

At 0.1 pC the step control did not follow a window decision into its level
shifter, and 2 of 7 residual runs outside CI and 4 of 50 mismatch seeds
stopped with a time step too small. At 50 fC, below the swing of a comparator
output, three runs stopped at a clock edge instead. At the default a 60-cycle
run takes about 1.5 times as long as at 0.1 pC. One case of the sweep below
still stopped at a clock edge, in the co-simulation and not in the circuit,
until the logic outputs carried the 100 fF of their wires (doc/failures.rst,
notes 16 and 29).

4. Results
==========

``make cycle-sweep`` ran the residual bench over 18 cases of code, trim
start, electrode and corner: codes 1, 2, 8, 31, 32, 40, 47, 62 and 63, trim
starts of -3 to +3, a 10 kOhm and 47 nF electrode, the four range crossings of
runs/crossings.toml, and slow_cold and fast_hot. Its record is
doc/cycle_sweep.md. It ran on 2026-12-26 on both arrays as extracted with
their fingers merged, at the settings above with reltol 3e-4, the bridges'
2 ns ramps, the 100 fF logic output loads and the input synchronisers, nine
cases at once while other runs shared the eight cores. Every case ran
through, every one within 40 mV, from 27.7 mV (ff_hot_low) to 39.3 mV
(fast_hot, code 63, trim start +3), in 761 to 1,112 s of CPU each against
2,029 to 3,123 s in the sweep before, which ran before the input
synchronisers moved the first cycle from 5 us to 15 us. The largest residual
of each case moved by at most 0.09 mV from that sweep, except code1_minus3
(33.0 mV to 32.0 mV), where a decision near a threshold fell one cycle
earlier or later.

``make residual-mismatch`` ran the residual bench at fast_hot over its 50
fixed mismatch seeds on 2026-12-26, eight runs at once, on both arrays as
extracted with their fingers merged, at reltol 3e-4 and with the 100 fF logic
output loads and the input synchronisers. Every seed ran through
(doc/residual_mismatch.md): worst 35.97 mV (seed 21), least 21.79 mV, mean
33.30 mV and sigma 2.16 mV, none above 40 mV. The run without mismatch gave
33.40 mV. The run before it, of 2026-12-24 with only the sink array drawn,
had given a worst of 35.3 mV (seed 38) and a sigma of 3.45 mV, and the seeds
draw their units in another order now, so the seeds of the two runs do not
correspond.
