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
run and mark: model, schematic, or sink extracted for a figure that the drawn
and extracted sink array sets. `make datasheet` writes it and its plots from
the sign-off runs in build/signoff and the records in doc/. The committed
datasheet comes from the sign-off runs of `.ci/run` on a clean clone of commit
0ebe832 (2026-12-24), at the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V,
0 C) and fast_hot (ff, 3.6 V, 70 C), and over 50 fixed-seed mismatch samples
at tt where a row asks for them. In that run `signoff run
signoff/stimdriver.toml` and `signoff run signoff/sink_array.toml` both ended
SIGNOFF PASS, which is the only verdict that is signed off. Two items of the
project's own stay on `signoff/pending`: a case of the cycle sweep that stops
in the co-simulation (section 4), and the CI time.

The main figures of that run are the following. Each holds at every corner
unless a row says otherwise.

| figure | limit | result | mark |
|---|---|---|---|
| pulse charge error at code 63, whole channel with its logic | 3 % | 0.07 % to 0.30 % | sink extracted |
| residual over 60 cycles, anodic one code high | 50 mV (stretch 40 mV) | 27.6 mV to 33.4 mV | sink extracted |
| the same row run on the Verilog-A model, characterised at each corner | 50 mV | 27.6 mV to 33.4 mV | model |
| model against transistors over the same 60 cycles, tt | 5 mV | 0.0084 mV | model and sink extracted |
| full-scale error at code 63, sink and source | 3 % | 0.07 % and 0.30 % at worst | sink extracted, schematic |
| anodic minus cathodic at code 60, sigma of 50 samples | 1 % | 0.57 % | sink extracted |
| DNL and INL, worst of 50 samples, either DAC | 0.5 LSB and 1 LSB | 0.17 LSB and 0.11 LSB | sink extracted, schematic |
| phase margin of either regulated cascode | 60 deg | 69.2 deg at worst | sink extracted, schematic |
| quiescent current, tt | 120 uA | 75.4 uA | sink extracted |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | RTL |
| route violations and worst slack of the logic in the stock flow, 5 % derate | 0 and 0 ns | 0, setup 9.72 ns, hold 0.12 ns | flow layout |

The CPU time of one run of each bench at tt, with the extracted sink array,
is given in the next table. Each bench was run alone on 2026-12-24 with
`signoff sim signoff/stimdriver.toml BENCH --corner tt`, with other runs
sharing the eight cores, and timed with `/usr/bin/time` (user time). The three
60-cycle benches run at ngspice's default charge tolerance
(doc/cycle_benches.rst). The model bench characterises the model from
transistor runs before it runs the model, and the agreement bench also runs
the transistors for 60 cycles. logic_reset was not timed.

| bench | CPU (s) | bench | CPU (s) |
|---|---|---|---|
| residual | 1401 | stability | 89 |
| residual_top | 1424 | linearity (one sample) | 37 |
| residual_low | 1350 | settling | 54 |
| agreement | 1313 | compliance | 41 |
| model (372 s at slow_cold, 152 s at fast_hot) | 175 | abort | 58 |
| powerup (its rows run at slow_cold and fast_hot) | 142 | fullscale | 27 |
| flow (user and system) | 141 | channel | 51 |
| settling_low (codes 50 and 1) | 94 | logic (Icarus) | 19 |
| quiescent | 10 | | |

The whole of `.ci/run` on that clean clone took 48.9 minutes and 287 minutes
of CPU time (timed with `/usr/bin/time`), with two of the eight cores taken by
a separate timing run for most of that time. A second run on a clean clone of
464bfeb, with nothing else on the machine, ended SIGNOFF PASS for both
configurations in 37.5 minutes and 266 minutes of CPU time, against the 30
minutes aimed at. The ten 60-cycle transistor runs, at about 22 minutes of CPU each, make
up most of it, and alone they need 28 minutes of eight cores. The CI time
stands on `signoff/pending` (doc/failures.rst, note 19).

## 3. Layout

The sink DAC array is drawn (doc/layout.rst) and every channel bench of
`signoff/stimdriver.toml` simulates it as extracted. The source array and the
other blocks are schematic. The next picture shows the array, drawn by
`layout/sink_array_png.py` from the GDS that `make layout` builds.

![Sink DAC array layout](doc/sink_array_layout.png)

The figures of the drawn array, all from `signoff run signoff/sink_array.toml`
in the same run of `.ci/run`, which ended SIGNOFF PASS, are given in the next
table.

| figure | result | limit |
|---|---|---|
| area | 25,349 um2 (109.5 um x 231.5 um) | |
| DRC, the kit's KLayout decks | no violation | 0 |
| LVS, Magic extraction against the schematic with netgen | 203 devices and 13 ports match | match |
| wiring capacitance, extracted | 1,914 fF | |
| sink current error at code 63 (fullscale_cathodic_drawn), extracted | 0.044 % (tt), 0.033 % (slow_cold), 0.070 % (fast_hot) | 3 % at every corner |

The extracted array holds 305 transistors, of which 82 belong to the 41
dummy units (`signoff extract signoff/sink_array.toml sink_array`). The
planted layout fault unit_on_wrong_bit, which puts one bit-5 unit on the
bit-4 lines, is caught by LVS in the same run.

## 4. Runs outside CI

Six recorded runs cover the corners, cases and mismatch that CI does not run. Each
is a make target that writes its committed record in doc/ or prints its
figures, failures too. The next table gives their results.

| run | make target | record | result |
|---|---|---|---|
| the shortest bench of each block (fullscale, compliance, stability, settling, settling_low, window, level, quiescent, powerup, channel) at ss, 0 C, 3.6 V; ff, 70 C, 3.0 V; and rppd and cap_cmim at bcs with ss MOS and at wcs with ff MOS | `make crossings` | doc/crossings.md | all 40 runs ended well and every row was met (sink array extracted, other blocks schematic); worst against its limit: source phase margin 69.3 deg (ff, 70 C, 3.0 V), source peak at code 1 7.83 % (ss MOS, bcs passives), charge error 0.20 % (ff MOS, wcs passives) |
| the residual bench at fast_hot over 50 fixed mismatch seeds | `make residual-mismatch` | doc/residual_mismatch.md | all 50 seeds ran through at ngspice's default charge tolerance: worst 35.3 mV (seed 38), least 14.5 mV, mean 32.9 mV, sigma 3.4 mV, none above the 40 mV stretch goal; the run at 0.1 pC had lost seeds 11, 34, 49 and 50 (doc/failures.rst, notes 14 and 15) |
| bench settling_low at every code from 1 to 63 at the three corners | `make peak-sweep` | doc/peak_sweep.md | largest sink peak 4.44 % (code 50, fast_hot), largest source peak 6.61 % (code 1, tt), against 20 % |
| the residual bench over 18 cases: nine codes from 1 to 63, trim starts -3 to +3, a 10 kOhm and 47 nF electrode, the four range crossings, slow_cold and fast_hot | `make cycle-sweep` | doc/cycle_sweep.md | 17 of 18 cases ran through, all within the 40 mV stretch goal: 27.8 mV to 39.3 mV (code 63, trim start +3, fast_hot); ss_passives_bcs stopped at 9.605 ms with a time step too small at a clock edge, in the co-simulation (doc/failures.rst, note 16), and is listed as a miss on `signoff/pending` |
| the Verilog-A model, characterised at tt, for 2000 cycles in 18 cases: eight seeded cases of codes, trim start, start residual and source gain error (sigma 1 %), and the cases of review findings R1, R2 (source 0.6 % weak at code 63) and S2 (code 63 to 3 and back, source 3.9 % weak, window at +-32.7 mV) | `make model-cycles` | doc/model_cycles.md | all 18 cases ran through and every one kept its residual within 50 mV once inside the window; worst 37.4 mV (S2), seeded cases 30.6 mV to 35.7 mV (model) |
| the characterised model at tt from start residuals of -1.0 mV to +0.4 mV in 0.1 mV steps, for the agreement bench's start | `make model-starts` | doc/model.rst, section 4 | 0 mV leaves every decision at least 0.122 mV from its threshold, every other start 0.092 mV or less (model) |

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
| `make all` | builds the logic, the GDS of the sink array and the compiled model into build/ |
| `make channel` | runs the whole channel with its logic for two cycles at code 63 at the typical corner |
| `make test` | passes the tests: the Python package's tests and the logic's self-checking testbench |
| `make picture` | redraws doc/sink_array_layout.png from the GDS |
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
| `layout/` | the KLayout script of the sink array and the script of its picture |
| `benches/` | ngspice testbenches, one a figure group |
| `stimdriver/` | Python measurement code run after the benches, the model's characterisation and runs, and the datasheet generator |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `runs/` | configurations and scripts of the recorded runs outside CI |
| `tests/` | pytest tests, the logic testbench, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | the datasheet, block notes, the model, the layout, the design review table, the design failures and the records of the runs outside CI |
