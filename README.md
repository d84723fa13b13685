# timedbalance-stimdriver

Hard IP for one channel of a multichannel neural stimulator on IHP SG13G2. The
channel sinks and sources 0 to 126 uA in 2 uA steps through cascoded,
binary-weighted NMOS and PMOS DACs, each behind a regulated output cascode. At
the end of every 200 us cycle a window comparator compares the electrode with
half the supply plus and minus 30 mV, and the balance logic moves the next
anodic code one LSB against the residual, so the electrode's residual voltage
stays within +-50 mV without a blocking capacitor. The analog blocks use
sg13_hv MOS, rppd resistors and cap_cmim capacitors, from 3.0 to 3.6 V and 0 to
70 C. The logic runs from a 1.2 V supply (dvdd) and reaches the switches
through level shifters.

## 1. Block diagram

The blocks and their main nets are drawn in the next diagram.

```
 ibias ──► bias ──┬─ vbn, ibias, vrefn ──► sink_array (63 units) ──xn──► regcas_sink (opamp_pin) ───┐
          (pok)   │                          └─ dump ─► replica         │                            │
                  └─ vbp, vcp, vrefp ────► source_array (66 units) ─xp──► regcas_source (opamp_nin) ┼──► elec ─ 5 k ─ 100 n ─ vdd/2
                                             └─ dump ─► replica                                     │        (bench electrode)
                        window: ladder, two comparators, level_down ◄───────────────────────────────┘
                                    │ hi, lo (dvdd)
 clk, rst_n, stim_en,               ▼
 cath_code[5:0], trim_start[2:0] ─► balance_ctrl ─► sink bits, source bits, balance-only bits, sink_on, source_on
                                    │                 └─► level_up (17) ─► unit switches, steering switches, output stage enables
                                    └─► anod_code[6:0] (pins)
```

Each DAC bit closes one clock (5 us) before its phase and carries its current
into a replica of the output device (the dump node). At the phase start a
steering pair of that bit moves the current to the summing node, so the unit
drains never collapse and the phase starts without a kick on the bias lines
(doc/design_review.rst, case F1).

## 2. Results

The datasheet, doc/datasheet.rst, holds every figure of the channel. Its
summary (section 2) lists each row of the specification and of the design
reviews with its limit, worst figure, range over corners or samples, bench,
run, mark and status, the last as sign-off's report gives it. `make
datasheet` writes it and its plots from the sign-off runs in build/signoff
and the records in doc/, and takes each row's mark from the netlists that its
run used: both arrays extracted, sink extracted or source extracted,
schematic, model, RTL or flow layout. It fails on a file that is missing or
garbled, and outside a draft (`--draft`) on a work tree with local changes or
on runs whose input files differ from the work tree's. The committed
datasheet comes from the sign-off runs of `.ci/run` on a clean clone of
commit 12820da (2026-12-26) with an empty HOME. Every figure that it prints
from those runs is the same as in the run of 98199c2, which the rest of this
section quotes. In both runs `signoff run
signoff/stimdriver.toml`, `signoff run signoff/sink_array.toml` and `signoff
run signoff/source_array.toml` each ended SIGNOFF PASS, with every row met at
every corner and every planted fault caught. Every channel bench simulated
both arrays as extracted from their layouts (capacitance only), each device's
fingers merged. The only verdict that is signed off is SIGNOFF PASS.

The main figures are the following, from the run of 98199c2. The window, the
amplifiers, the bias and the level shifters are schematics in every one.

| figure | limit | result | run |
|---|---|---|---|
| pulse charge error at code 63, whole channel with its logic | 3 % | 0.131 % (tt), 0.069 % (slow_cold), 0.301 % (fast_hot) | .ci/run, 98199c2 |
| residual over 60 cycles, code 62, trim start +1 | 50 mV (stretch 40 mV) | 31.04 mV (tt), 27.59 mV (slow_cold), 33.40 mV (fast_hot) | .ci/run, 98199c2 |
| the same row run on the Verilog-A model, characterised at each corner | 50 mV | 31.02 mV (tt), 27.58 mV (slow_cold), 33.43 mV (fast_hot) | .ci/run, 98199c2 (model) |
| residual_top (code 63) and residual_low (trim start -3), 60 cycles | 50 mV | 27.6 to 33.5 mV and 32.3 to 36.0 mV over the three corners | .ci/run, 98199c2 |
| model against transistors over the same 60 cycles, tt | 5 mV | 0.056 mV | .ci/run, 98199c2 (model and both arrays extracted) |
| full-scale error at code 63, sink and source | 3 % | 0.070 % and 0.300 % at worst (fast_hot) | .ci/run, 98199c2 |
| anodic minus cathodic at code 60, sigma of 50 samples | 1 % | 0.55 % | .ci/run, 98199c2 |
| DNL and INL, worst of 50 samples, sink | 0.5 LSB and 1 LSB | 0.171 LSB and 0.099 LSB | .ci/run, 98199c2 |
| DNL and INL, worst of 50 samples, source | 0.5 LSB and 1 LSB | 0.142 LSB and 0.077 LSB | .ci/run, 98199c2 |
| phase margin of either regulated cascode | 60 deg | 79.1 deg (sink) and 67.4 deg (source) at worst, both at fast_hot | .ci/run, 98199c2 |
| quiescent current, tt | 120 uA | 75.4 uA | .ci/run, 98199c2 |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 (RTL) | .ci/run, 98199c2 |
| route violations of the logic in the stock flow, and its derate | 0, at least 5 % | 0 and 5.10 % (flow layout) | .ci/run, 98199c2 |
| worst setup and hold slack of the logic in the stock flow | 0 ns | setup 9.72 ns, hold 0.115 ns (flow layout) | .ci/run, 98199c2 |

The setup slack is that of ``hi`` and ``lo`` against the project's own 10 ns
bound on their wire, not against the 5 us clock (doc/logic.rst, section 7).
Against the run of d1029d8, the figures of the cycle benches moved because
their operating point is now the DC solution found by gmin stepping, where
the power-on fallback had left the floating summing nodes about 0.22 V away
(doc/failures.rst, note 32), and the mismatch figures moved because each
sample now draws its units in another order. The sigma of the code-60 figure
is the sample standard deviation of the 50 values that the bench printed.

The CPU of each bench in that run is given in the next table. It was sampled
from /proc every second by `runs/cpu_sampler.py`, which `.ci/run` starts
beside the sign-off runs, as the user and system time of every process that
worked in the bench's run folder, over all its corners and samples. A process
that ends between two samples loses up to a second, and the table holds
17,773 s of the 18,031 s that `/usr/bin/time` gave for the whole run. The
planted faults are listed by name.

| bench | runs | CPU (s) | bench | runs | CPU (s) |
|---|---|---|---|---|---|
| linearity (50 samples) | 50 | 4083 | settling_low | 6 | 245 |
| residual_top | 3 | 2952 | powerup | 2 | 226 |
| residual | 3 | 2893 | channel | 3 | 184 |
| residual_low | 3 | 2836 | compliance | 3 | 133 |
| agreement | 1 | 1171 | settling | 3 | 127 |
| fault ladder_tap_early (model bench) | 3 | 787 | fullscale | 3 | 89 |
| model | 3 | 703 | flow | 1 | 67 |
| fullscale of signoff/sink_array.toml | 3 | 439 | abort | 1 | 53 |
| fault miller_on_mirror_diode (stability bench) | 3 | 297 | fault hi_lo_crossed (logic bench) | 1 | 20 |
| stability | 3 | 272 | logic | 1 | 15 |
| fullscale of signoff/source_array.toml | 3 | 123 | quiescent | 1 | 12 |

The run of `.ci/run` on a clean clone of 98199c2, with an empty HOME and
nothing else running, took 41.4 minutes of wall time and 300.5 minutes of CPU
time (timed with `/usr/bin/time`), against 101.2 minutes and 685 CPU minutes
for d1029d8. In it the channel's rows took 2240 s and its planted faults
another 154 s. The three levers that made the difference are the arrays
simulated from an extraction with each device's fingers merged, 421 instances
in place of 827 devices, operating points that gmin stepping finds on it in
place of the power-on fallback (the stability bench from 405 s to 86 s at tt), and
reltol 3e-4 in the 60-cycle benches (doc/failures.rst, notes 31 to 33). A
60-cycle run now takes about 970 s of one core. The 30 minutes aimed at, and
the 240 CPU minutes that a machine of two cores can finish inside the
120-minute landing limit, stand on `signoff/pending` with what the rest
would need. The run of `.ci/run` on a clean clone of 12820da, with the same
benches and the same figures, took 65.0 minutes of wall time and 470.8 CPU
minutes (`/usr/bin/time`), with eight cores and nothing else running. Its
sampler read 1.57 times the CPU of the table in all, and 1.57 to 1.61 times
for each of the table's five largest benches, which ran the same
simulations, so CPU minutes compare only between runs on one machine.

## 3. Layout

Both DAC arrays are drawn (doc/layout.rst) and every channel bench of
`signoff/stimdriver.toml` simulates both as extracted, from the netlists that
`layout/extract_merged.py` writes with Magic (capacitance only), in which each
device's fingers are one instance with m. The arrays' own configurations sign
off on sign-off's extraction, finger by finger. The window, the
regulated cascodes' amplifiers, the bias and the level shifters are
schematic. The next pictures show the sink array and the source array, drawn
by `layout/array_png.py` from the GDS that `make layout` builds.

![Sink DAC array layout](doc/sink_array_layout.png)

![Source DAC array layout](doc/source_array_layout.png)

The figures of the drawn arrays, from `signoff run signoff/sink_array.toml`
and `signoff run signoff/source_array.toml` in the same run of `.ci/run`,
both of which ended SIGNOFF PASS, are given in the next table. The
transistor counts come from `signoff extract` on each configuration.

| figure | sink array | source array | limit |
|---|---|---|---|
| area | 25,349 um2 (109.5 um x 231.5 um) | 29,976 um2 (119.1 um x 251.6 um) | |
| DRC, the kit's KLayout decks | no violation | no violation | 0 |
| LVS, Magic extraction against the schematic with netgen | 203 devices and 13 ports match | 218 devices and 16 ports match | match |
| wiring capacitance, extracted | 1,914 fF | 2,455 fF | |
| current error at code 63, extracted (fullscale_cathodic_drawn, fullscale_anodic_drawn) | 0.044 % (tt), 0.033 % (slow_cold), 0.070 % (fast_hot) | 0.130 % (tt), 0.068 % (slow_cold), 0.300 % (fast_hot) | 3 % at every corner |
| transistors extracted, of which dummy | 305, 82 (41 dummy units) | 522, 152 (dummy fingers) | |

The source array sits in one n-well, tied by n+ tap rows between the unit
rows and tap columns at both sides that close into a guard ring around it.
The planted layout faults unit_on_wrong_bit (one bit-5 sink unit on the bit-4
lines) and balance_drain_on_d0 (the balance-only source units' drains on the
line of bit 0) are each caught by LVS in the same run.

## 4. Runs outside CI

Six recorded runs cover the corners, cases and mismatch that CI does not run. Each
is a make target. Five write a generated record in doc/, failures too, and
the datasheet lists those five. make model-starts prints its figures, which
doc/model.rst gives in its section 4. The next table gives their results.
make crossings and make cycle-sweep ran on both arrays as extracted with
their fingers merged, with reltol 3e-4 in the 60-cycle benches and the
logic's input synchronisers. make peak-sweep, which runs no logic, and the
two model runs ran on both arrays extracted finger by finger, before the
merge, and have not been rerun on the merged netlists. make
residual-mismatch ran on the merged netlists.

| run | make target | record | result |
|---|---|---|---|
| the shortest bench of each block (fullscale, compliance, stability, settling, settling_low, window, level, quiescent, powerup, channel) at ss, 0 C, 3.6 V; ff, 70 C, 3.0 V; and rppd and cap_cmim at bcs with ss MOS and at wcs with ff MOS | `make crossings` | doc/crossings.md | run of 2026-12-26 on the merged array netlists: all 40 runs exited 0 and every row was met (both arrays extracted, other blocks schematic); worst against its limit: source phase margin 67.5 deg (ff, 70 C, 3.0 V), sink peak 4.41 % (code 63, ff MOS, wcs passives), source peak at code 1 2.25 % (ss MOS, bcs passives), charge error 0.197 % (ff MOS, wcs passives). The settling benches at ss, 0 C, 3.6 V had found no operating point in the run before this one (doc/failures.rst, note 33) |
| the residual bench at fast_hot over 50 fixed mismatch seeds | `make residual-mismatch` | doc/residual_mismatch.md | run of 2026-12-26 on both arrays extracted with their fingers merged, at reltol 3e-4, with the 100 fF logic output loads and the input synchronisers: all 50 seeds ran through, worst 35.97 mV (seed 21), least 21.79 mV, mean 33.30 mV, sigma 2.16 mV (sample standard deviation), none above the 40 mV stretch goal |
| bench settling_low at every code from 1 to 63 at the three corners | `make peak-sweep` | doc/peak_sweep.md | all three corners exited 0 (both arrays extracted finger by finger); largest sink peak 4.44 % (code 50, fast_hot), largest source peak 1.94 % (code 1, fast_hot), against 20 % |
| the residual bench over 18 cases: nine codes from 1 to 63, trim starts -3 to +3, a 10 kOhm and 47 nF electrode, the four range crossings, slow_cold and fast_hot | `make cycle-sweep` | doc/cycle_sweep.md | run of 2026-12-26 on the merged array netlists at reltol 3e-4: all 18 cases ran through, all within the 40 mV stretch goal, 27.7 mV (ff_hot_low) to 39.3 mV (fast_hot, code 63, trim start +3), in 761 to 1,112 s of CPU each with nine at once |
| the Verilog-A model, characterised at tt, for 2000 cycles in 18 cases: eight seeded cases of codes, trim start, start residual and source gain error (sigma 1 %), and the cases of review findings R1, R2 (source 0.6 % weak at code 63) and S2 (code 63 to 3 and back, source 3.9 % weak, window at +-32.7 mV) | `make model-cycles` | doc/model_cycles.md | run of 2026-12-25, characterised on both arrays extracted finger by finger, with the input synchronisers: all 18 cases ran through and every one kept its residual within 50 mV once inside the window; worst 37.95 mV (S2), seeded cases 30.53 mV to 35.64 mV (model) |
| the characterised model at tt from start residuals of -1.0 mV to +0.4 mV in 0.1 mV steps, for the agreement bench's start | `make model-starts` | doc/model.rst, section 4 | run of 2026-12-25, characterised on both arrays extracted finger by finger, with the input synchronisers: least distance of a decision from its threshold 0.116 mV from -0.1 mV, 0.109 mV from -0.2 mV, 0.017 mV from 0 mV, 0.052 mV or less from every other start (model); the transistors' least distance was 0.049 mV from both 0 mV and -0.1 mV, and the agreement bench keeps 0 mV |

## 5. Getting started

The project needs these tools, all of which are on the design machines: the
`signoff` command (the project's sign-off, of which only a last line of
SIGNOFF PASS is signed off), ngspice 45 with d_cosim and its Icarus library,
Icarus Verilog 13, OpenVAF (for the model), Python 3.11 with numpy, pytest and
matplotlib, KLayout's Python module (`klayout`), Magic and netgen (for the
extraction and LVS that `signoff` runs), the stock OpenROAD flow under
`$FLOW_HOME` with Yosys and OpenROAD, GNU make, and the IHP SG13G2 PDK under
`$PDK_ROOT`. The main commands are listed in the next table.

| command | what it does |
|---|---|
| `make all` | builds the logic, the GDS of both DAC arrays, their merged extraction (build/merged) and the compiled model into build/ |
| `make channel` | runs the whole channel with its logic for two cycles at code 63 at the typical corner |
| `make test` | passes the tests: the Python package's tests and the logic's self-checking testbench |
| `make picture` | redraws doc/sink_array_layout.png and doc/source_array_layout.png from the GDS |
| `make flow` | takes the balance logic through the stock OpenROAD flow into build/flow |
| `make datasheet` | writes doc/datasheet.rst and its plots from the sign-off runs in build/signoff |
| `make crossings`, `make residual-mismatch`, `make peak-sweep`, `make cycle-sweep`, `make model-cycles`, `make model-starts` | the recorded runs of section 4 |

All but `make all`, `make picture` and `make flow` first install numpy, pytest,
matplotlib and, if it is missing, KLayout's Python module. `.ci/run` installs the tools that it uses, runs `make all`,
then `signoff run` on each configuration in `signoff/` side by side, prints
`signoff/pending`, and runs `make test`. The channel's configuration runs with
half again as many workers as cores, so that its nine 60-cycle runs start
together.

The cycle benches take the cathodic code, the trim start and the electrode as
deck parameters, so a case of an application runs without a copy of the
bench, for example `signoff sim signoff/stimdriver.toml residual --corner tt
--at code=40 --at trim=-2 --at r_elec=10k --at c_elec=47n`. Their parameters
and solver settings are given in doc/cycle_benches.rst.

## 6. Contents

The folders of the project are listed in the next table.

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a block; leaf cells of kit devices, and the parents regcas_sink, regcas_source, window and channel |
| `rtl/` | balance logic (SystemVerilog) and its d_cosim shell |
| `model/` | Verilog-A model of the channel, one module a block, and its subcircuit with the channel's pins |
| `flow/` | the script, settings and constraints of the logic's pass through the stock OpenROAD flow |
| `layout/` | the KLayout scripts of the sink and source arrays, their shared unit grid, and the script of their pictures |
| `benches/` | ngspice testbenches, one a figure group |
| `stimdriver/` | Python measurement code run after the benches, the model's characterisation and runs, and the datasheet generator |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `runs/` | configurations and scripts of the recorded runs outside CI |
| `tests/` | pytest tests, the logic testbench, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | the datasheet, block notes, the model, the layout, the design review table, the design failures and the records of the runs outside CI |
