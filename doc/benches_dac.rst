==================================
DAC linearity and phase settling
==================================

1. Linearity
============

1.1 Bench
---------

The linearity testbench (``benches/linearity.sp``) holds the channel output at vdd/2 with a voltage source and feeds the 10 uA bias current from vdd. Every code input is driven at dvdd level through 1 kOhm with 0.5 ns edges, and extra0 to extra2 stay low. A binary counter of pulse sources steps the sink DAC through codes 0 to 63 with sink_on high, and then the source DAC through codes 0 to 63 with source_on high. Each code is held for 2.5 us.

The output current is resampled on a 50 ns grid, and its mean over the last quarter of each step is taken as the code current. The mean over the third quarter is also taken, and the largest difference between the two, in LSB of the same DAC, is printed as ``drift_cath_lsb`` and ``drift_anod_lsb``. These show that every code has settled well below 0.1 LSB. The slowest code is the first source code after code 0, because the output gate then starts near vdd.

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

Each step only has to reach its steady state, so the deck runs KLU with a truncation limit (trtol) of 60 and a 100 ns step cap. In a hand run at tt against the default solver and trtol, no code current moved by more than 0.2 nA, and the CPU time fell from 94 s to 51 s. With a 250 ns cap, or with trtol near 200, some mismatch samples stopped on a time step too small at a source code edge.

An operating point for each code was tried first and dropped. Newton iteration did not converge from the solution of the previous code, so every code needed gmin stepping at about 2 s of CPU time.

1.2 Results
-----------

The next table gives the schematic results of two runs at tt. The typical run is ``signoff sim signoff/stimdriver.toml linearity --corner tt --samples 0``, without mismatch. The mismatch run is ``signoff sim signoff/stimdriver.toml linearity --samples 50 -j 2``, with the 50 fixed seeds of the specification's rows. The limits are the specification's. Each DNL and INL limit applies to the greatest of the 50 samples, and the code-60 limit to their sigma.

================== ======= ========= ========= ======== ===== =====
Figure             Typical Least     Greatest  Mean     Sigma Limit
================== ======= ========= ========= ======== ===== =====
``dnl_cath_lsb``   0.00012 0.023     0.231     0.082          0.5
``inl_cath_lsb``   0.00013 0.014     0.141     0.056          1
``dnl_anod_lsb``   0.00086 0.024     0.202     0.071          0.5
``inl_anod_lsb``   0.00099 0.020     0.126     0.046          1
``mismatch60_pct`` 0.173   -1.42     1.40      0.032    0.544 1
``drift_cath_lsb`` 0.0018  0.0018    0.0019
``drift_anod_lsb`` 0.0010  0.0007    0.0011
================== ======= ========= ========= ======== ===== =====

The worst sink DAC (sample 14) reached 0.231 LSB of DNL and 0.141 LSB of INL, and the worst source DAC (sample 33) 0.202 LSB and 0.126 LSB. One run of the deck takes about 52 s of CPU time, so the mismatch run takes about 43 minutes of one core.

2. Settling
===========

2.1 Bench
---------

The settling testbench (``benches/settling.sp``) drives the channel into the electrode model, 5 kOhm in series with 100 nF returned to vdd/2, with the capacitor starting at vdd/2. One source drives all sink bits and sink_on, and another drives all source bits and source_on, each at dvdd level with 0.5 ns edges and 1 kOhm to every input. The cathodic phase at code 63 runs from 10 us to 60 us, and the anodic phase at code 63 from 70 us to 120 us.

Each time runs from the 50 % point of the logic drive until the electrode current stays within 1 % of its final value, so it includes the level shifters. The final value is the mean current over the last 5 % of the window from the edge to 59.9 us (cathodic) or 119.9 us (anodic). The deck writes ``settling.txt`` with the drive in units of dvdd (``v_logic``), the electrode current and both output cascode gates (``gate_cath``, ``gate_anod``). The post command ``python3 -m stimdriver.post settling --cath 5e-6 59.9e-6 0.5 --anod 65e-6 119.9e-6 0.5`` prints ``cath_us`` and ``anod_us``.

The time step is capped at 50 ns. At tt a 10 ns cap gave times 10 ns (cathodic) and 13 ns (anodic) longer.

2.2 Results
-----------

The next table gives the schematic results of ``signoff sim signoff/stimdriver.toml settling --corner CORNER`` for each corner. The limit is the specification's.

============================== ===== ========= ======== =====
Figure                         tt    slow_cold fast_hot Limit
============================== ===== ========= ======== =====
``cath_us``, sink settling     0.651 0.640     0.671    2
``anod_us``, source settling   0.768 0.745     0.808    2
============================== ===== ========= ======== =====

The electrode current overshoots at the start of each phase. It peaked at 1.8 to 1.9 times its final value within 20 ns of the logic edge at every corner, and then settled from above. One run of the deck takes about 18 s to 21 s of CPU time.

No layout has been drawn, so every figure here is from the schematic.
