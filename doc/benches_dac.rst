==================================
DAC linearity and phase settling
==================================

1. Linearity
============

1.1 Bench
---------

The linearity testbench (``benches/linearity.sp``) holds the channel output at vdd/2 with a voltage source and feeds the 10 uA bias current from vdd. Every code input is driven at dvdd level through 1 kOhm with 0.5 ns edges, and extra0 to extra2 stay low. A binary counter of pulse sources steps the sink DAC through codes 0 to 63 with sink_on high, and then the source DAC through codes 0 to 63 with source_on high. Each code is held for 2 us. With the on line high, each bit's current reaches the summing node through its steering switch as soon as its bit closes.

The output current is resampled on a 50 ns grid, and its mean over the last quarter of each step is taken as the code current. The mean over the third quarter is also taken, and the largest difference between the two, in LSB of the same DAC, is printed as ``drift_cath_lsb`` and ``drift_anod_lsb``. In 16 samples at tt with both arrays extracted (``signoff sim signoff/stimdriver.toml linearity --corner tt --samples 16``) the largest was 0.002 LSB on the sink and 0.083 LSB on the source. In sample 4 of that run the code currents of the last quarter agreed with DC operating points of the same codes within 0.0011 LSB on both sides.

The deck writes ``codes.txt``, from which ``python3 -m stimdriver.post linearity`` computes the figures of the next table. DNL and INL use the endpoint line from code 0 to code 63.

================== ================================================================
Figure             Definition
================== ================================================================
``dnl_cath_lsb``   largest DNL magnitude of the sink DAC (LSB)
``inl_cath_lsb``   largest INL magnitude of the sink DAC (LSB)
``dnl_anod_lsb``   largest DNL magnitude of the source DAC (LSB)
``inl_anod_lsb``   largest INL magnitude of the source DAC (LSB)
``mismatch60_pct`` anodic minus cathodic current at code 60, relative to cathodic (%)
================== ================================================================

Each step only has to reach its steady state, so the deck runs KLU with a truncation limit (trtol) of 60, a relative tolerance of 3e-4, a charge tolerance of 0.1 pC and a 100 ns step cap. A pulse source puts a breakpoint 20 ns before every code edge, so no edge is reached with a long step (doc/failures.rst, note 13). In six mismatch samples at tt, the relative and charge tolerances moved no DNL or INL figure by more than 0.0005 LSB, and the step of 2 us against 2.5 us moved none by more than 0.0005 LSB either.

An operating point for each code was tried first, and for a time the deck took the code currents from two DC sweeps with the bias current lowered to 2 uA at every code change. With each source unit its own instance, as the drawn array is, the fresh operating point at the start of the source sweep failed in most mismatch samples, and a single sweep failed where the sink hands over to the source (doc/failures.rst, note 22). The transient, which reaches every code from the one before in time, ran through in every sample tried, at about 155 s of CPU time a sample against 37 s for the sweeps.

1.2 Results
-----------

The next table gives the results of two runs at tt, on both extracted arrays and the schematic of every other block. The typical run is ``signoff sim signoff/stimdriver.toml linearity --corner tt --samples 0``, without mismatch, on 2026-12-25. The mismatch figures are from the run of ``.ci/run`` on a clean clone of commit d1029d8 (2026-12-25), which ended SIGNOFF PASS, with the 50 fixed seeds of the specification's rows, read from the bench's logs. The limits are the specification's. Each DNL and INL limit applies to the greatest of the 50 samples, and the code-60 limit to their sigma (here the sample standard deviation).

================== ======= ========= ========= ======== ===== =====
Figure             Typical Least     Greatest  Mean     Sigma Limit
================== ======= ========= ========= ======== ===== =====
``dnl_cath_lsb``   6.7e-4  0.018     0.170     0.071          0.5
``inl_cath_lsb``   7.3e-4  0.016     0.106     0.053          1
``dnl_anod_lsb``   9.7e-4  0.015     0.153     0.060          0.5
``inl_anod_lsb``   5.3e-4  0.009     0.084     0.042          1
``mismatch60_pct`` 0.175   -1.18     1.30      0.097    0.526 1
================== ======= ========= ========= ======== ===== =====

The worst sink DAC (sample 25) reached 0.170 LSB of DNL, and sample 42 0.106 LSB of INL. The worst source DAC reached 0.153 LSB of DNL (sample 12) and 0.084 LSB of INL (sample 32). Without mismatch the transient leaves under 0.001 LSB of DNL and INL from its settling. The largest drift over the 50 samples was 0.061 LSB on the sink (sample 33, whose operating point came from the power-on fallback of note 24) and 0.083 LSB on the source (sample 15).

The typical run took 176 s of CPU time, timed with ``/usr/bin/time`` beside a run of ``.ci/run``, so the 50 samples take about 2.5 hours of one core.

2. Settling and the phase-start peak
====================================

2.1 Benches
-----------

The settling testbench (``benches/settling.sp``) drives the channel into the electrode model, 5 kOhm in series with 100 nF returned to vdd/2, with the capacitor starting at vdd/2. The drive follows the sequence of the logic. The sink bits close at 5 us, one clock before sink_on rises at 10 us, and all open with sink_on at 60 us. The source bits close at 65 us, source_on rises at 70 us, and both fall at 120 us. Every drive swings to dvdd with 0.5 ns edges through 1 kOhm. The deck runs both sides at code 63.

``benches/settling_low.sp`` is the same circuit and drive (``benches/settling_run.inc``) with both sides at one code, 1 unless signoff sets the parameter ``code``. Its rows run it at codes 1 and 50 (section 2.4).

Each settling time runs from the 50 % point of the on line's drive until the electrode current stays within 1 % of its final value, so it includes the level shifters. The final value is the mean current over the last 5 % of the window from the edge to 59.9 us (cathodic) or 119.9 us (anodic). Each peak is the largest current in the first microsecond after the same edge, in the direction of the phase current, above the final value, in % of it; a phase that never exceeds its final value gives 0. The decks write ``settling.txt`` with the drive in units of dvdd (``v_logic``) and the electrode current. The post commands ``python3 -m stimdriver.post settling`` (settling times and peaks) and ``python3 -m stimdriver.post peak`` (peaks only) print the figures of the next table.

=================== ==================================== ======================
Figure              Meaning                              Bench
=================== ==================================== ======================
``cath_us``         sink settling time to 1 % (us)       settling
``anod_us``         source settling time to 1 % (us)     settling
``cath_peak_pct``   sink peak in the first microsecond   settling, settling_low
``anod_peak_pct``   source peak in the first microsecond settling, settling_low
=================== ==================================== ======================

The time step is capped at 50 ns.

2.2 Results
-----------

The next table gives the results of the sign-off run of ``.ci/run`` (``signoff run signoff/stimdriver.toml``) on a clean clone of commit 98199c2 (2026-12-26), which ended SIGNOFF PASS, on both arrays extracted with their fingers merged and the schematic of every other block. Against the run of d1029d8, on the arrays finger by finger with operating points from the power-on fallback, the settling times and the source peak at code 63 are unchanged and the other peaks moved by up to 0.8 percentage points, since each phase of these benches starts from the operating point, whose summing-node voltages the fallback had left about 0.22 V from their DC values (doc/failures.rst, note 32). The settling limits are the specification's, and the 20 % limit of the peaks is the project's own (doc/design_review.rst, case F1).

============================== ======= ========= ======== =====
Figure                         tt      slow_cold fast_hot Limit
============================== ======= ========= ======== =====
``cath_us``, sink settling     0.020   0.020     0.021    2 us
``anod_us``, source settling   0.014   0.016     0.014    2 us
sink peak, code 63             4.35 %  4.11 %    4.31 %   20 %
source peak, code 63           0.37 %  0.37 %    0.37 %   20 %
sink peak, code 50             4.32 %  4.13 %    4.35 %   20 %
source peak, code 1            1.10 %  0.03 %    1.90 %   20 %
sink peak, code 1              1.43 %  1.14 %    1.51 %   20 %
============================== ======= ========= ======== =====

Before the units were steered to a dump node, each phase started at about 1.9 times its final current, for 0.1 to 0.2 us, and each settling time was 0.64 to 0.81 us (doc/failures.rst, note 9). Each bit now carries its current into the replica of the output device for a clock before its phase, so the output gate waits at its level for the code. The current then settles within 21 ns of the on edge, most of which is the delay of the level shifter.

2.3 Peak over the codes
-----------------------

``make peak-sweep`` ran settling_low at every code from 1 to 63 at each corner, on both arrays extracted finger by finger, and its record is doc/peak_sweep.md. It has not been rerun on the merged netlists, on which the sign-off run above gave peaks up to 0.8 percentage points away. All three corners exited 0. The next table gives, for each corner, the code with the largest peak on each side and that peak, together with the peaks at codes 1 and 63.

========= ================ ============= ============= ================ ============= ============= =============
Corner    Sink worst code  Sink peak     Sink code 63  Source worst     Source peak   Source code 1 Source code 63
========= ================ ============= ============= ================ ============= ============= =============
tt        63               3.98 %        3.98 %        20               0.65 %        0.33 %        0.37 %
slow_cold 60               3.71 %        3.69 %        30               0.66 %        0.01 %        0.37 %
fast_hot  50               4.44 %        4.34 %        1                1.94 %        1.94 %        0.37 %
========= ================ ============= ============= ================ ============= ============= =============

With the source array drawn, the source peak stays below 2 % at every code and corner. It is largest at code 1 at fast_hot, where the single unit must bring the summing node to its regulated level, and elsewhere it stays below 0.91 %. The sink peak rises from 0.87 to 1.53 % at code 1 to a plateau that is flat within 0.8 percentage points from code 24 to 63, on which the largest value moves between corners. The rows therefore run settling_low at code 50, the largest sink value of the sweep, and at code 1, the largest source value over the codes and corners and the single-unit case of the sink (review case T3).

2.4 Rows
--------

The project's rows on the peaks are listed in the next table, each with a limit of 20 % at every corner.

=========================== ============ ==== =================
Row                         Bench        Code Figure
=========================== ============ ==== =================
phase_peak_cathodic         settling     63   ``cath_peak_pct``
phase_peak_anodic           settling     63   ``anod_peak_pct``
phase_peak_cathodic_worst   settling_low 50   ``cath_peak_pct``
phase_peak_anodic_worst     settling_low 1    ``anod_peak_pct``
phase_peak_cathodic_low     settling_low 1    ``cath_peak_pct``
=========================== ============ ==== =================
