Balance logic
=============

1. Design
---------

The balance logic (``rtl/balance_ctrl.sv``) sequences the biphasic cycle and
holds the anodic code as the cathodic code plus a balance trim of at most
±3 LSB. It runs from the 200 kHz bench clock, and every flop has an
asynchronous clear. The release of the reset and the enable each pass a two-flop
synchroniser. Each output that reaches a level shifter is registered, so a
phase decode cannot glitch.

At the end of each cycle the logic reads the window comparator through two-flop
synchronisers and moves the trim one LSB against the residual. A take-back rule
damps the loop after an amplitude change, and the trim is held where a step
would have no effect.

2. Ports
--------

The ports are listed in the following table.

============================ ===== ==========================================================
Port                         Dir   Function
============================ ===== ==========================================================
``clk``                      in    200 kHz clock (5 us)
``rst_n``                    in    Asynchronous reset, active low, acting at once when asserted.
                                   Its release is synchronised by two flops
``stim_en``                  in    Stimulation enable, asynchronous, synchronised by two flops and
                                   looked at only between cycles
``cath_code[5:0]``           in    Cathodic amplitude, taken without a synchroniser at the start of
                                   each cycle, held steady across the clock edge that starts it
``trim_start[2:0]``          in    Signed trim loaded at reset, -3 to +3 (-4 loads as -3), held
                                   steady from before the release of ``rst_n``
``hi``, ``lo``               in    Window comparator outputs, asynchronous
``sink_bits[5:0]``           out   Cathodic code in the sink pre-phase and the cathodic phase, else 0
``sink_on``                  out   High during the cathodic phase
``source_bits[5:0]``         out   Anodic code in the source pre-phase and the anodic phase (63 for
                                   codes 64 to 66), else 0
``source_extra[2:0]``        out   Balance-only units with ``source_bits``: 001, 011 and 111 for
                                   codes 64, 65 and 66
``source_on``                out   High during the anodic phase
``anod_code[6:0]``           out   Present anodic code, cathodic code plus trim, 0 to 66. Several
                                   bits can change at once on the edge that ends a cycle, so it
                                   must be read on ``clk``
============================ ===== ==========================================================

3. Sequence
-----------

A cycle lasts 40 clocks. Clock k is the period after the k-th rising edge of
the cycle, and the edge that starts the cycle is edge 0. The outputs in each
clock are given in the following table, in which the source code stands for
``source_bits`` and ``source_extra``.

========= ======== ================ ============= =========== =========== =============
Clocks    Time     Phase            ``sink_bits`` ``sink_on`` Source code ``source_on``
========= ======== ================ ============= =========== =========== =============
0         5 us     Sink pre-phase   Cathodic code 0           0           0
1 to 10   50 us    Cathodic         Cathodic code 1           0           0
11        5 us     Interphase       0             0           0           0
12        5 us     Source pre-phase 0             0           Anodic code 0
13 to 22  50 us    Anodic           0             0           Anodic code 1
23 to 39  85 us    Idle             0             0           0           0
========= ======== ================ ============= =========== =========== =============

The DAC unit cells steer their current to the output while the ``on`` line of
their side is high and to a dump node while it is low. The bits of each side
are therefore set one clock before its ``on`` line, so that no unit drain
collapses when the phase starts. No current reaches the electrode in clocks 11
and 12, which makes the interphase 10 us. At the end of each phase the bits and
the ``on`` line fall on the same edge.

``stim_en`` passes two flops before the counter sees it, so each rising edge
acts on the level that ``stim_en`` had at the rising edge two clocks earlier. A
cycle starts on a rising edge at which this synchronised enable is high and the
logic is idle or at the end of clock 39. ``cath_code`` is registered on that
edge and holds for the whole cycle. A cycle that has started always completes
with both phases, whatever ``stim_en`` does meanwhile. ``stim_en`` must rise
only once ``ibias`` is present. A bias current that arrives while ``stim_en``
is high releases the switches in the middle of a cycle, so an anodic phase can
run without its cathodic phase and leave the electrode outside ±50 mV. A low
or high pulse of ``stim_en`` that no rising edge samples is not seen, and a
high pulse that one rising edge samples while the counter idles starts one
cycle. While ``stim_en`` is low between cycles the counter idles and the trim
is frozen.
The update at the end of the last completed cycle still applies. In idle every
bit and ``on`` line is 0 whatever ``cath_code`` holds, because units left
dumping would draw up to 126 uA from the supply.

Asserting ``rst_n`` turns every phase output off at once, without waiting for
a clock edge, puts the counter in idle and clears all the synchronisers. Its
release passes two flops, so the counter and the trim leave reset on the second
rising edge after it and act from the third. The trim reads ``trim_start``
until that third edge, when it is stored. ``anod_code`` reads the clamped start
trim until the first cycle registers a cathodic code.

The first cycle therefore starts, with its sink pre-phase, at the third rising
edge after the release of ``rst_n`` and the rise of ``stim_en``, whichever
comes later. After a pause in which the counter has gone idle, the next cycle
likewise starts at the third rising edge after ``stim_en`` returns.

4. Balance trim
---------------

The comparator outputs pass two flops, so the update at the edge that ends
clock 39 uses the values sampled at the edge that begins clock 38. ``hi`` and
``lo`` must therefore be settled 10 us before the cycle ends. The trim is
updated by the rules in the following table, in order of priority.

============================================ ==================================================
Condition at the end of a cycle              Action
============================================ ==================================================
Cathodic code 0                              Trim and excursion count held
``lo`` alone, trim below +3, sum below 66    Trim +1, excursion count +1
``hi`` alone, trim above -3, sum above 0     Trim -1, excursion count -1
Neither ``hi`` nor ``lo``                    Trim minus half the excursion count, rounded
                                             toward zero, then the count is cleared
Both, or a step that the rows above block    Trim and excursion count held
============================================ ==================================================

The sum is the cathodic code plus the trim before clamping, so the trim is not
stepped further once ``anod_code`` is clamped at 0 or at 66. At cathodic code 0
no bit or ``on`` line is set in any clock, pre-phases included.

The trim is read through a clamp, so a register holding -4 (after an upset)
reads as -3, and the steps and the take-back are bounded by ordered
comparisons. No step can then wrap round the 3-bit range.

The excursion count is the net number of steps made since the residual last
left the window. Taking back half of it when the residual re-enters damps the
overshoot that the plain one-bit integrator shows after an amplitude change.

5. Co-simulation
----------------

The ngspice benches run the logic through d_cosim with Icarus. The shell
``rtl/balance_shell.sv`` wraps it in one input vector and one output vector,
and ``make rtl`` compiles both into ``build/rtl/balance_shell.vvp``. d_cosim
maps the first node of each bracket to the most significant bit of the vector,
and the smoke test of section 6.3 reads back codes that would change under any
reversed bus. The instance port order is given in the following table.

======== =====================================================================================
Vector   Nodes, first to last (bit 13 or 23 down to bit 0)
======== =====================================================================================
inputs   ``clk rst_n stim_en cath5 cath4 cath3 cath2 cath1 cath0 trim2 trim1 trim0 hi lo``
outputs  ``sink5 .. sink0 sink_on src5 .. src0 ext2 ext1 ext0 source_on anod6 .. anod0``
======== =====================================================================================

An ``adc_bridge`` reports an unknown state while its input crosses the band
between its thresholds. The shell resolves that state to 0, and ``rst_n`` to
released, so a slow edge is seen once.

``benches/balance_logic.inc`` defines the subcircuit ``balance_logic``, whose
ports are all analog nodes in this order:

* ``rst_n stim_en cath0 .. cath5 trim0 trim1 trim2 hi lo`` (inputs)
* ``sink_b0 .. sink_b5 sink_on src_b0 .. src_b5 src_e0 src_e1 src_e2 source_on`` (outputs)
* ``anod0 .. anod6`` (read-back of ``anod_code``)

The inputs pass an ``adc_bridge`` with thresholds at 0.3 and 0.7 of dvdd. Each
output leaves a ``dac_bridge`` (0 to dvdd, 2 ns edges) through 1 kOhm, and each
of the 17 that reach the channel carries 100 fF for its wire. The
clock is a ``d_osc`` inside the subcircuit, in the event domain with its
control input on ground, whose first rising edge falls at 5 us.

6. Verification
---------------

6.1 Testbench
~~~~~~~~~~~~~

``tests/logic/balance_ctrl_tb.sv`` places a behavioural electrode model and a
reference model of the rules above around the RTL. Every clock it compares all
outputs with the reference and counts unknown outputs. Apart from the
reference, it checks that the bits of each side lead its ``on`` line by one
clock and fall with it, that each phase lasts 10 clocks, that the source
pre-phase comes two clocks after the last cathodic clock and that the two sides
are never set in the same clock. The electrode moves the residual by the delivered
anodic code times (1 + anodic gain) less the cathodic code times (1 + cathodic
gain), in mV a cycle. The comparator sets ``hi`` above the window plus its high
offset and ``lo`` below minus the window less its low offset, 1.234 us after
the edge that begins clock 30, and every clock while the counter idles. Random
choices use a fixed seed.
``tests/logic/run_bench.py`` builds and runs the testbench and prints
``failures = N``. With ``--gate``, as ``make test`` runs it, it also exits 1
when any check fails.

6.2 Results
~~~~~~~~~~~

The results in the following table come from ``python3
tests/logic/run_bench.py``, the command of the logic bench, on the RTL with the
behavioural electrode model, not from transistors. The run made 8,341,747
checks in 120 cases with 0 failures. The same testbench run on the logic before
its trim was clamped failed 176 checks of the forced case.

.. list-table::
   :header-rows: 1
   :widths: 45 8 47

   * - Case
     - Runs
     - Result
   * - Amplitude steps 30 to 40, 62 to 54, 62 to 20 and 20 to 62, trim start
       ±3, start residual ±63 mV, anodic gain ±1.5%, 60 and 300 cycles
     - 64
     - Pass, worst residual after the first excursion 38.2 mV
   * - ``stim_en`` falling at clocks 0, 5, 10, 11, 15 and 30
     - 6
     - Pass, the cycle completes with both phases and the trim then stays
       frozen for 240 clocks with ``hi`` asserted
   * - ``stim_en`` low from clock 15 to clock 25
     - 1
     - Pass, no cycle dropped
   * - ``rst_n`` at clocks 0, 3, 5, 12 and 16, trim start +1, -4, -1, -2
       and +3
     - 5
     - Pass, outputs off at once and none set after, counter idle, trim
       from ``trim_start``
   * - Idle after reset, cathodic code 63, ``stim_en`` low, 160 clocks
     - 1
     - Pass, no output bit set, also checked between clock edges
   * - ``rst_n`` released 0.1, 1.2 and 4.9 us after a rising edge with
       ``stim_en`` high
     - 3
     - Pass, sink pre-phase at the third rising edge and no output bit set
       before, also checked between clock edges
   * - ``stim_en`` rising 1, 2 and 80 clocks after the release of ``rst_n``
     - 3
     - Pass, sink pre-phase at the third rising edge and no output bit set
       before, also checked between clock edges
   * - ``stim_en`` low for 3.8 us inside clocks 0, 20, 37, 38 and 39
     - 5
     - Pass, next cycle 40 clocks after the one before, both phases complete
   * - ``stim_en`` high from idle for one clock, and for 400 ns across a
       rising edge
     - 2
     - Pass, one complete cycle from the third rising edge, then no phase for
       120 clocks
   * - ``rst_n`` at clocks 5 and 16 with ``stim_en`` held high, trim start -2
       before the reset and +3 or -1 in it
     - 2
     - Pass, outputs off at once, sink pre-phase at the third rising edge after
       the release, trim from ``trim_start``
   * - Locked, cathodic 62, trim start +1, 60 cycles
     - 1
     - Pass, worst residual 31.0 mV
   * - Trim start -3 at cathodic 62
     - 1
     - Pass, ``lo`` asserted, anodic code back to 62, worst residual 33.0 mV
   * - Damping, window ±32.7 mV, anodic gain -3.9%, cathodic 63 to 3 and back
       four times, comparator offsets 0/0, +3/+3, +3/-3 and -3/+3 mV
     - 4
     - Pass, worst residual 37.1, 39.1, 38.4 and 40.0 mV
   * - Cathodic code 0
     - 1
     - Pass, no phase, trim held with ``hi`` asserted
   * - Clamp at 0 (cathodic 2, trim start -2)
     - 1
     - Pass, trim held at -2 with ``hi`` asserted
   * - Codes 64 to 66
     - 1
     - Pass, ``source_bits`` 63 and ``source_extra`` 001, 011 and 111
   * - ``trim_start`` of -4
     - 1
     - Pass, loads as -3
   * - Trim register forced to -4 mid-cycle at cathodic 30, then ``hi`` for
       three cycle ends
     - 1
     - Pass, ``anod_code`` reads 27 throughout and never wraps
   * - ``hi`` or ``lo`` rising, or falling after two cycle ends, 100 ns before
       the edge that starts clock 38, 100 ns after it, and 100 ns before the
       cycle end, cathodic code 40
     - 12
     - Pass, a change before clock 38 counts at this cycle end and a later one
       only at the next
   * - ``trim_start`` changed from -2 to +3 at 1 us after the first and second
       edge after the release of ``rst_n``, at 4.9 us after the second, and at
       100 ns after the third
     - 4
     - Pass, the first three load +3 (anodic code 43) and the last -2
       (anodic code 38)
   * - Random codes, enables, resets, gains and comparator states, 40,000 clocks
     - 1
     - Pass

In the damping case the trim alternates between +2 and +3 at cathodic 63 once
settled, as expected for an anodic side 3.9% weak.

The synchroniser cases time each change against the clock edge at which the
two-flop synchroniser must pass it on, so a missing or an extra stage moves
the result by one cycle end or one trim load. Copies of the RTL with one
synchroniser changed, built outside the project, failed these cases as given
in the following table. No other case failed on any copy with a stage removed.

=========================================== ===============================================================
Copy of the RTL                             Cases failed
=========================================== ===============================================================
``hi`` taken without its synchroniser       The four ``hi`` cases at clocks 38 and 39
``lo`` taken without its synchroniser       The four ``lo`` cases at clocks 38 and 39
``hi`` and ``lo`` through one flop          The four cases at 100 ns after clock 38
``hi`` and ``lo`` through three flops       The four cases before clock 38
``rst_n`` released without its synchroniser The three ``trim_start`` cases before the third edge
``rst_n`` released through one flop         The two ``trim_start`` cases at the second edge
``rst_n`` released through three flops      The ``trim_start`` cases, the release cases and the random case
=========================================== ===============================================================

6.3 Co-simulation smoke test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/logic_smoke.sp`` drives the include from bench sources for two and a
half cycles, with cathodic code 37 and trim start +1, then cathodic 63. ``hi``
is asserted over the end of the first cycle and ``lo`` over the end of the
second. The figures in the following table come from ngspice runs of the
bench at the dvdd of tt, slow_cold and fast_hot (1.2, 1.08 and 1.32 V) and were
equal at all three.

====================== ========= =========================================
Figure                 Value     Meaning
====================== ========= =========================================
first_sink_on_us       20.002    First ``sink_on`` edge (clock edge at 20 us)
cathodic_us            50        Width of ``sink_on``
interphase_us          10        ``sink_on`` fall to ``source_on`` rise
anodic_us              50        Width of ``source_on``
period_us              200       Between the first two ``sink_on`` edges
sink_code_read         37        ``sink_bits`` in the first cathodic phase
source_code_read       38        Source code in the first anodic phase
anod_code_start        38        ``anod_code`` in the first cycle
anod_code_after_hi     37        ``anod_code`` after ``hi``
source_code_top        64        Source code at cathodic 63 after ``lo``
source_extra_read      1         ``source_extra`` read with binary weights
anod_code_after_lo     64        ``anod_code`` after ``lo``
====================== ========= =========================================

6.4 Reset test
~~~~~~~~~~~~~~

``tests/logic/reset_tb.sv`` starts with every input unknown, the clock and
``rst_n`` included. It then asserts ``rst_n``, holds the other inputs unknown
for three clocks and random for three more, releases the reset and runs eight
cycles of 40 clocks with ``stim_en`` high. Meanwhile the cathodic code changes
at random and the comparator takes random legal states, never ``hi`` and ``lo``
together. The round is repeated six times with a fixed seed. The outputs are
sampled at every falling clock edge from the first random clock on, and every
output bit that is ever unknown or floating (x or z) is counted.
``tests/logic/run_reset.py`` builds and runs the testbench and prints
``unknown_outputs = N``. With ``--gate``, as ``make test`` runs it, it also
exits 1 when any output bit is unknown.

The run of ``signoff sim signoff/stimdriver.toml logic_reset --corner tt`` on
the RTL sampled the 24 output bits 1,938 times and found 0 unknown.

7. Layout in the stock flow
---------------------------

7.1 Flow settings
~~~~~~~~~~~~~~~~~

The balance logic is synthesised, placed and routed by the stock OpenROAD flow
of the PDK (platform ihp-sg13g2) through ``flow/run_flow.sh``, which both
``make flow`` and the ``flow`` bench call. The run works in ``build/flow`` and
uses at most two cores. The settings that differ from the platform's defaults
are given in the following table.

===================== ============================================== ==================================
Setting               Value                                          Reason
===================== ============================================== ==================================
``CORNERS``           slow (1.08 V, 125 °C), fast (1.32 V, -40 °C)   Repair at both Liberty corners
``HOLD_SLACK_MARGIN`` 0.1 ns                                         Hold margin at the fast corner
``CORE_UTILIZATION``  30 %
``PLACE_DENSITY``     0.60
``CTS_CLUSTER_SIZE``  8                                              Liberty fanout limit of 8
``CTS_BUF_DISTANCE``  100 um                                         Same limit at the tree root
``MAKE_TRACKS``       0.48 um (x) and 0.42 um (y), Metal1 to Metal5  Platform tracks miss the cell grid
``FASTROUTE_TCL``     Layer adjustment 0.3                           Shorter routing run
``FILL_CELLS``        ``sg13g2_fill_1``, ``sg13g2_fill_2``           No decap cells
===================== ============================================== ==================================

7.2 Constraints
~~~~~~~~~~~~~~~

``flow/constraint.sdc`` holds the constraints in the following table. The
codes are quasi-static. ``stim_en`` and ``rst_n`` are asynchronous and reach
only their synchroniser flops, and they keep the input delay of the codes,
which bounds their wires. ``hi`` and ``lo`` are asynchronous too and enter
only the first synchroniser stage.

========================================== ==============================================
Item                                       Constraint
========================================== ==============================================
``clk``                                    5000 ns (200 kHz), uncertainty 0.2 ns setup
                                           and 0.05 ns hold
On-chip variation                          Derate 0.949 early and 1.051 late, cells and nets
``rst_n``, ``stim_en``, ``cath_code``,     Input delay 0 to 1000 ns, driven by
``trim_start``                             ``sg13g2_buf_4``
``hi``, ``lo``                             Maximum delay 10 ns without clock latency, no
                                           hold check
Outputs                                    Output delay 0 to 1000 ns, 100 fF load,
                                           the wire that each bench puts on them
========================================== ==============================================

7.3 Results
~~~~~~~~~~~

The figures in the following table were printed by ``bash flow/run_flow.sh``,
the command of the flow bench, on the logic with its saturating trim and its
reset and enable synchronisers, with 100 fF on each output.
The next run of .ci/run repeats them. They come from the routed layout,
timed with the parasitics that the flow extracts with OpenRCX. The flow's own
reports give only the worst corner of each check, so ``flow/read_back.tcl``
times the final database again at each corner. It finds the derate as the ratio
of a register-to-register arrival with and without it, late and early, and the
smaller of the two is given, unrounded. The derate is set a tenth of a
percent above 5 %, because the arrivals carry single-precision rounding and
the 5 % derate first used was read as 4.99993 %.

====================== ========== ============== ==========================================
Figure                 Value      Limit          Meaning
====================== ========== ============== ==========================================
route_violations       0          at most 0      Detailed-route violations
derate_pct             5.0999     at least 5     On-chip variation derate as applied
setup_slack_slow_ns    9.7159     at least 0     Worst setup slack, slow corner
hold_slack_slow_ns     0.3802     at least 0     Worst hold slack, slow corner
setup_slack_fast_ns    9.8859     at least 0     Worst setup slack, fast corner
hold_slack_fast_ns     0.1150     at least 0     Worst hold slack, fast corner
cell_count             392                       Standard cells, fillers excluded
area_um2               5584.7                    Area of those cells in um²
====================== ========== ============== ==========================================

The worst setup slack at both corners is on ``hi`` and ``lo`` against their
10 ns bound, and every other path has microseconds to spare. The worst hold
slack at both corners is from ``trim_start`` to its register, after the flow's
hold repair, because the inputs take no credit at hold.
The 392 cells are 46 flip-flops, 249 logic gates, 18 inverters, 11 clock-tree
cells and 68 buffers of the flow's own repair. The die is 26,945 um² (164.15 um square). The run
took 136 s of CPU (user) and 147 s of wall time in ``signoff sim
signoff/stimdriver.toml flow``, measured with ``/usr/bin/time`` while
simulations shared the cores.
