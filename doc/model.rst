=====================
Model of the channel
=====================

1. Design
=========

The channel has a behavioural model in Verilog-A, one module a block, which
OpenVAF compiles into build/model (``make model``). Every module is written in
continuous time with ddt, tanh, ln and exp only. It uses no event of any kind
(cross, timer, transition, idtmod or absdelay), because OpenVAF compiles these
and then computes them wrongly. ``model/channel_model.sp`` wires the four
modules into a subcircuit with exactly the pins of the transistor channel. The
model therefore runs in the same harness as the transistors
(``benches/channel_run.inc``), with the balance logic (``rtl/balance_ctrl.sv``)
in d_cosim, its bridges and its clock. The anodic code is read from the
logic's pins, as in the transistor benches.

The modules are listed in the following table.

=================== ========================================================================
Module              Block and equation
=================== ========================================================================
``sink_dac``        Sink DAC with its regulated cascode. I = drive x sum(bit x i_bit) x
                    (1 + compliance x (V(out) - v_nominal))
``source_dac``      Source DAC with its regulated cascode and the three balance-only units.
                    I = drive x (sum(bit x i_bit) + extras x i_extra) x (1 + gain_error) x
                    (1 - compliance x (V(out) - v_nominal))
``cascode_amp``     Op-amp of one regulated cascode, as it shapes each phase. Gives drive,
                    the share of the DAC current that reaches the electrode
``window``          Window comparator with its ladder. Threshold = ladder x vdd + offset
=================== ========================================================================

The op-amp module holds one state that slews across its range in
t_ramp + \|t_delay\| after each edge of the on line. The current follows
t_ramp of that swing. A positive t_delay starts the phase late, and a negative
one ends it late. A phase therefore carries the charge of a clean pulse that
is t_delay shorter, and both edges are ramps of t_ramp. The logic clears the
bits together with the on line, so each DAC holds its bits for half of t_hold
(100 ns) before it lets them fall. By then the op-amp share has ended the
phase.

2. Parameters and characterisation
==================================

The model bench (``python3 -m stimdriver.model bench``) characterises every
parameter at its own corner. It runs the transistor decks through that
corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with both arrays extracted
and every other block as schematic, exactly as the sign-off runs do. Nothing is
kept from one bench to the next. The parameters and their sources are listed
in the following table.

========================================= ==============================================================
Parameter                                 Source
========================================= ==============================================================
i_bit0 to i_bit5, each side               Least-squares fit of the 64 code currents of the linearity
                                          deck, output at vdd/2
i_extra                                   The fitted LSB current of the source side
compliance, each side                     Straight fit of the compliance deck's four levels at code 63,
                                          0.5 V to vdd - 0.7 V, relative to the current at vdd/2
ladder_high, ladder_low                   Tap voltages over vdd at each trip point (window_trip deck)
offset_high, offset_low                   Static trip point of the electrode minus the tap voltage
t_ramp, each side                         10 to 90 % rise of the phase-start current, divided by 0.8,
                                          from one transistor cycle (model_cycle deck)
t_delay, each side                        Set so that the model's phase charge equals that of the same
                                          transistor cycle (below)
========================================= ==============================================================

The transistor cycle runs the channel with its logic from reset through one
cycle at cathodic code 62 and anodic code 63, the codes of the residual row.
Each side's phase charge is read from the electrode itself, before the
cathodic phase, between the phases and after the anodic phase, when no current
flows. The steps therefore hold the edges, the phase-start overshoot and the
phase-end spike. The model then runs the same deck with no delay, each side's
delay is moved by the remaining share of its phase, and a second round repeats
this. The bench prints both charges side by side (design review, R7).

3. Results at the corners
=========================

The following table gives the model bench at each corner in the sign-off run
of .ci/run on a clean clone of commit d1029d8 (2026-12-25), which ended
SIGNOFF PASS (``signoff run signoff/stimdriver.toml``, bench model). The
characterised figures come from both arrays extracted and every other block as
schematic. The residual is the model's own (60 cycles, cathodic 62, trim
start +1, start at 0 mV).

========================================== =========== =========== ===========
Figure                                     tt          slow_cold   fast_hot
========================================== =========== =========== ===========
Sink LSB current (uA)                      1.9990      1.9992      1.9986
Sink current at code 63 (uA)               125.94      125.96      125.91
Source LSB current (uA)                    2.0027      2.0011      2.0063
Source current at code 63 (uA)             126.16      126.09      126.38
Sink compliance (ppm/V)                    70.1        7.9         363.1
Source compliance (ppm/V)                  0.72        0.13        5.05
Sink t_ramp (ns)                           6.01        6.28        5.86
Source t_ramp (ns)                         6.56        6.73        6.56
Sink t_delay (ns)                          -7.75       -5.23       -19.68
Source t_delay (ns)                        -5.37       -3.64       -2.54
Upper threshold (mV from vdd/2)            +29.987     +27.244     +32.713
Lower threshold (mV from vdd/2)            -29.995     -27.268     -32.723
Cathodic charge, transistors (nC)          6.1978      6.1984      6.1964
Cathodic charge, model minus transistors   +0.055 pC   -0.021 pC   -0.294 pC
Anodic charge, transistors (nC)            6.3088      6.3047      6.3192
Anodic charge, model minus transistors     -0.001 pC   -0.033 pC   -0.008 pC
Model residual, largest (mV)               31.19       27.69       33.42
Model residual after 60 cycles (mV)        2.50        5.71        9.55
========================================== =========== =========== ===========

At each corner the calibrated model carries the transistors' phase charge to
within 0.3 pC, against about 100 pC an LSB. Both delays are negative, so
each phase carries a little more charge than its DC current for 50 us, mostly
from the phase-start overshoot. The model's largest residual lies within
0.04 mV of the transistors' residual row at each corner (31.15, 27.68 and
33.40 mV in the same run).

4. Agreement with the transistors
=================================

The agreement bench (``python3 -m stimdriver.model agreement --start-mv 0``)
characterises the model at tt as above, and runs the model and the transistors
for 60 cycles from the same start residual. It prints the largest difference
of the end-of-cycle residuals (agreement.residual_delta_mv), the least distance
of a transistor residual from either characterised threshold
(least_margin_mv), and the number of cycle ends at which the model's error was
not smaller than that distance (unclear_decisions). It writes both residuals
to agreement.csv.

A decision that differs between model and transistors moves the residual by
far more than the 5 mV allowed (design review, S4). The start residual was
therefore chosen so that every decision clears its threshold by as much as the
1.1 mV a cycle of the residual row allows. The model_starts bench of
runs/model_runs.toml (``make model-starts``) runs the characterised model at tt
from every start between -1.0 mV and +0.4 mV in 0.1 mV steps. With only the
sink array drawn (2026-12-24) it put the largest least distance from a
threshold, 0.122 mV (cycle 27), at 0 mV, and the agreement bench starts its
model and transistor runs there, as the residual row does.

On both extracted arrays with the input synchronisers (2026-12-25) the same
bench gave 0.116 mV (cycle 27) from -0.1 mV, 0.109 mV (cycle 30) from
-0.2 mV, 0.017 mV (cycle 27) from 0 mV and 0.052 mV or less from every other
start. The agreement bench was then run at tt from 0 mV and from -0.1 mV, with
the results in the following table. The transistors passed their closest
decision, at cycle 27, 0.049 mV from a threshold from either start, so the
model's margins no longer predict the transistors' there. The model's error at
that decision was 0.032 mV from 0 mV and 0.072 mV from -0.1 mV, and the bench
keeps its start of 0 mV.

================================================ ============ ============
Figure                                           From 0 mV    From -0.1 mV
================================================ ============ ============
Largest residual difference, model minus
transistors, over the 60 cycle ends              0.060 mV     0.098 mV
Largest residual, transistors                    31.154 mV    31.154 mV
Largest residual, model                          31.189 mV    31.084 mV
Least distance of a transistor residual from
either threshold                                 0.049 mV     0.049 mV
Decisions with a model error not below it        0            1
CPU time (user), other runs sharing the cores    2669 s       2728 s
================================================ ============ ============

Both runs were made with ``signoff sim signoff/stimdriver.toml agreement
--corner tt`` on the same circuits, both arrays extracted and the other
blocks schematic, the second with the bench's command set to
``--start-mv -0.1`` for that run only. In the sign-off run of 3e40a0b, before the synchronisers, the bench
gave a difference of 0.041 mV, the same least distance of 0.049 mV and no
unclear decision.

With only the sink array drawn (the run of 2026-12-24), the model's error
stayed below 8.4 uV over the 60 cycles, and 5.6 uV at the closest decision
(cycle 27), some 20 times smaller than its margin. That model also followed
the transistor residual bench to within 0.012 mV at every cycle end at
slow_cold and 0.006 mV at fast_hot, although the row asks for agreement at tt
only. These cycle-by-cycle comparisons have not been repeated on both
extracted arrays.

5. Long runs
============

``make model-cycles`` characterises the model at tt and runs it for 2000
cycles in 18 cases, and writes doc/model_cycles.md. Eight cases draw codes,
trim start, start residual and a source gain error (sigma 1 %) from seeds 1 to
8. The other ten are the cases of the design review. R1 steps the amplitude
(30 to 40, 62 to 54, 62 to 20, 20 to 62), starts the trim at +3 and -3, and
starts the residual at +63 mV and -63 mV. R2 runs code 63 with the source
0.6 % weak. S2 steps the code from 63 to 3 and back with the source 3.9 % weak
and the window at +-32.7 mV.

In the run of 2026-12-25, with the model characterised on both extracted
arrays and the logic with its input synchronisers, the model ran through every
case, and each kept its residual within 50 mV from the first cycle end inside
+-30 mV on (doc/model_cycles.md). The worst was 37.95 mV, in the S2 case, and
the seeded cases stayed within 35.64 mV. The two cases that start at +-63 mV
entered the window by cycle 14. All 18 cases took 2817 s of CPU (user) with six
runs at once, characterisation included, while other simulations shared the
cores.

6. What the model leaves out
============================

The model holds only what the residual depends on. It has no noise and no
mismatch of its own, and it takes no supply or temperature dependence beyond
its corner. The comparator is static, so a residual that rests within a few
microvolts of a threshold may be decided differently by the transistors. The
phase-start overshoot and the phase-end spike of review finding F2 appear only
as their charge, inside t_delay, and not as their shape. The balance-only units
take the LSB current of the source side, not their own.
