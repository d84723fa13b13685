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

Every figure in the next two tables is from the sign-off run of `.ci/run`
on 2026-12-24 (`signoff run signoff/stimdriver.toml`), at the corners tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 70 C), or
over 50 fixed-seed mismatch samples at tt where the row asks for them. Every
bench holds the sink array as extracted from its layout (capacitance only)
and the schematic of every other block. The netlist column says which drawn
or schematic part sets each figure: "sink extracted" for a figure of the
sink DAC or of the whole channel, "schematic" for a figure of the source DAC
alone, and "RTL" for the logic. The Verilog-A model, the logic's reset test
and flow, and the datasheet are not built, so their rows stand on
`signoff/pending` and the run ends SIGNOFF OPEN. Only a last line of SIGNOFF
PASS is signed off.

The specification's rows are listed in the next table.

| figure | limit | worst | range | corners or samples | bench | netlist |
|---|---|---|---|---|---|---|
| pulse charge error at code 63, whole channel with logic | 3 % | 0.30 % | 0.07 % to 0.30 % | all, worst at fast_hot | channel | sink extracted |
| residual over 60 cycles, anodic one code high | 50 mV (stretch 40 mV) | 33.4 mV | 27.6 mV to 33.4 mV | all, worst at fast_hot | residual | sink extracted |
| sink full-scale error at code 63 | 3 % | 0.070 % | 0.033 % to 0.070 % | all, worst at fast_hot | fullscale | sink extracted |
| source full-scale error at code 63 | 3 % | 0.30 % | 0.07 % to 0.30 % | all, worst at fast_hot | fullscale | schematic |
| sink current change, 0.5 V to vdd - 0.7 V | 1 % | 0.085 % | 0.002 % to 0.085 % | all, worst at fast_hot | compliance | sink extracted |
| source current change, 0.5 V to vdd - 0.7 V | 1 % | 0.0017 % | 0.0002 % to 0.0017 % | all, worst at fast_hot | compliance | schematic |
| anodic minus cathodic at code 60, sigma | 1 % | 0.57 % |  | sigma of 50 samples at tt | linearity | sink extracted |
| sink DNL | 0.5 LSB | 0.169 LSB | 0.018 LSB to 0.169 LSB | worst of 50 samples at tt | linearity | sink extracted |
| sink INL | 1 LSB | 0.106 LSB | 0.016 LSB to 0.106 LSB | worst of 50 samples at tt | linearity | sink extracted |
| source DNL | 0.5 LSB | 0.165 LSB | 0.019 LSB to 0.165 LSB | worst of 50 samples at tt | linearity | schematic |
| source INL | 1 LSB | 0.090 LSB | 0.016 LSB to 0.090 LSB | worst of 50 samples at tt | linearity | schematic |
| sink loop phase margin, codes 1, 8, 63 | at least 60 deg | 79.2 deg | 79.2 deg to 86.0 deg | all, worst at fast_hot | stability | sink extracted |
| source loop phase margin, codes 1, 8, 63 | at least 60 deg | 69.2 deg | 69.2 deg to 79.9 deg | all, worst at fast_hot | stability | schematic |
| sink settling to 1 % from the on edge | 2 us | 0.021 us | 0.020 us to 0.021 us | all, worst at fast_hot | settling | sink extracted |
| source settling to 1 % from the on edge | 2 us | 0.014 us | 0.012 us to 0.014 us | all, worst at slow_cold | settling | schematic |
| quiescent current, vdd plus bias | 120 uA | 75.4 uA |  | tt | quiescent | sink extracted |
| self-checking logic bench failures | 0 | 0 |  | one run | logic | RTL |

The project's own rows guard cases of the design reviews
(doc/design_review.rst), as the next table shows.

| figure | limit | worst | range | corners or samples | bench | netlist |
|---|---|---|---|---|---|---|
| residual, cathodic 63 on a balance-only unit | 50 mV | 33.5 mV | 27.6 mV to 33.5 mV | all, worst at fast_hot | residual_top | sink extracted |
| residual, anodic three codes low | 50 mV | 35.9 mV | 32.3 mV to 35.9 mV | all, worst at fast_hot | residual_low | sink extracted |
| anodic code rise from the lower comparator | at least 1 LSB | 3 LSB | 3 LSB at every corner | all | residual_low | sink extracted |
| electrode charge at power-up, dvdd 1 ms late | 10 pC | 0.44 pC | 0.36 pC to 0.44 pC | slow_cold, fast_hot | powerup | sink extracted |
| vdd current while dvdd is absent | 120 uA | 71.4 uA | 68.7 uA to 71.4 uA | slow_cold, fast_hot | powerup | sink extracted |
| net charge when stim_en falls in mid-cycle | 100 pC | 21.2 pC |  | tt | abort | sink extracted |
| sink peak in the first us of a phase, code 63 | 20 % | 4.42 % | 4.14 % to 4.42 % | all, worst at tt | settling | sink extracted |
| source peak in the first us of a phase, code 63 | 20 % | 0.37 % | 0.36 % to 0.37 % | all, worst at tt | settling | schematic |
| sink peak, code 50 (its worst code) | 20 % | 4.44 % | 4.10 % to 4.44 % | all, worst at fast_hot | settling_low | sink extracted |
| source peak, code 1 (its worst code) | 20 % | 6.61 % | 5.52 % to 6.61 % | all, worst at tt | settling_low | schematic |
| sink peak, code 1 | 20 % | 1.51 % | 1.06 % to 1.51 % | all, worst at fast_hot | settling_low | sink extracted |
| sink loop through the replica, codes 1, 63 | at least 60 deg | 81.6 deg | 81.6 deg to 87.7 deg | all, worst at fast_hot | stability | sink extracted |
| source loop through the replica, codes 1, 63 | at least 60 deg | 72.9 deg | 72.9 deg to 82.7 deg | all, worst at fast_hot | stability | schematic |

The CPU time of one run of each bench at tt, with the extracted sink array,
is given in the next table. Each bench was run alone on 2026-12-24 with
`signoff sim signoff/stimdriver.toml BENCH --corner tt -j 1`, with at most
eight ngspice runs at once on eight cores, and timed with `/usr/bin/time`
(user time). The three 60-cycle benches run at ngspice's default charge
tolerance (doc/cycle_benches.rst); an earlier timing run at 0.1 pC gave 595 s
to 614 s for them, and in it the other benches took 10 % to 46 % less than
here. The whole of `.ci/run` on a clean clone, which runs the 50 mismatch samples
of the linearity bench and every bench at every corner of its rows, took
36.0 minutes on eight cores and 265 minutes of CPU time (2026-12-24, timed
with `/usr/bin/time`), against the 30 minutes aimed at. The nine 60-cycle
runs, at about 23 minutes of CPU each, make up most of it.

| bench | CPU (s) | bench | CPU (s) |
|---|---|---|---|
| residual | 1401 | stability | 89 |
| residual_top | 1424 | linearity (one sample) | 37 |
| residual_low | 1350 | settling | 54 |
| powerup (its rows run at slow_cold and fast_hot) | 142 | compliance | 41 |
| settling_low (codes 50 and 1) | 94 | abort | 58 |
| channel | 51 | fullscale | 27 |
| quiescent | 10 | logic (Icarus) | 19 |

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

Four recorded runs cover the corners, cases and mismatch that CI does not run. Each
is a make target that writes its committed record in doc/, failures too. The
next table gives their results.

| run | make target | record | result |
|---|---|---|---|
| the shortest bench of each block (fullscale, compliance, stability, settling, settling_low, window, level, quiescent, powerup, channel) at ss, 0 C, 3.6 V; ff, 70 C, 3.0 V; and rppd and cap_cmim at bcs with ss MOS and at wcs with ff MOS | `make crossings` | doc/crossings.md | all 40 runs ended well and every row was met (sink array extracted, other blocks schematic); worst against its limit: source phase margin 69.3 deg (ff, 70 C, 3.0 V), source peak at code 1 7.83 % (ss MOS, bcs passives), charge error 0.20 % (ff MOS, wcs passives) |
| the residual bench at fast_hot over 50 fixed mismatch seeds | `make residual-mismatch` | doc/residual_mismatch.md | all 50 seeds ran through at ngspice's default charge tolerance: worst 35.3 mV (seed 38), least 14.5 mV, mean 32.9 mV, sigma 3.4 mV, none above the 40 mV stretch goal; the run at 0.1 pC had lost seeds 11, 34, 49 and 50 (doc/failures.rst, notes 14 and 15) |
| bench settling_low at every code from 1 to 63 at the three corners | `make peak-sweep` | doc/peak_sweep.md | largest sink peak 4.44 % (code 50, fast_hot), largest source peak 6.61 % (code 1, tt), against 20 % |
| the residual bench over 18 cases: nine codes from 1 to 63, trim starts -3 to +3, a 10 kOhm and 47 nF electrode, the four range crossings, slow_cold and fast_hot | `make cycle-sweep` | doc/cycle_sweep.md | 17 of 18 cases ran through, all within the 40 mV stretch goal: 27.8 mV to 39.3 mV (code 63, trim start +3, fast_hot); ss_passives_bcs stopped at 9.605 ms with a time step too small at a clock edge, in the co-simulation (doc/failures.rst, note 16), and is listed as a miss on `signoff/pending` |

## 5. Getting started

The project needs these tools, all of which are on the design machines: the
`signoff` command (the project's sign-off, of which only a last line of
SIGNOFF PASS is signed off), ngspice 45 with d_cosim and its Icarus library,
Icarus Verilog 13, Python 3.11 with numpy and pytest, KLayout's Python module
(`klayout`), Magic and netgen (for the extraction and LVS that `signoff` runs),
GNU make, and the IHP SG13G2 PDK under `$PDK_ROOT`. The main commands are
listed in the next table.

| command | what it does |
|---|---|
| `make all` | builds the logic and the GDS of the sink array into build/ |
| `make channel` | runs the whole channel with its logic for two cycles at code 63 at the typical corner |
| `make test` | passes the tests: the measurement package's tests and the logic's self-checking testbench |
| `make picture` | redraws doc/sink_array_layout.png from the GDS |
| `make crossings`, `make residual-mismatch`, `make peak-sweep`, `make cycle-sweep` | the recorded runs of section 4 |

All but `make all` and `make picture` first install numpy, pytest and, if it
is missing, KLayout's Python module. `.ci/run` installs the tools that it uses, runs `make all`,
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
| `layout/` | the KLayout script of the sink array and the script of its picture |
| `benches/` | ngspice testbenches, one a figure group |
| `stimdriver/` | Python measurement code run after the benches |
| `signoff/` | sign-off configurations, the locked limits, and the pending list |
| `runs/` | configurations and scripts of the recorded runs outside CI |
| `tests/` | pytest tests, the logic testbench, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | block notes, the layout, the design review table, the design failures and the records of the runs outside CI |
