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

```
 ibias ──► bias ──┬─ vbn, ibias, vrefn ──► sink_array (63 units) ──xn──► regcas_sink (opamp_pin) ───┐
          (pok)   └─ vbp, vcp, vrefp ────► source_array (66 units) ─xp──► regcas_source (opamp_nin) ┼──► elec ─ 5 k ─ 100 n ─ vdd/2
                                                                                                    │        (bench electrode)
                        window: ladder, two comparators, level_down ◄───────────────────────────────┘
                                    │ hi, lo (dvdd)
 clk, rst_n, stim_en,               ▼
 cath_code[5:0], trim_start[2:0] ─► balance_ctrl ─► sink bits, source bits, balance-only bits, sink_on, source_on
                                    │                 └─► level_up (17) ─► unit switches, output stage enables
                                    └─► anod_code[6:0] (pins)
```

## 2. Results

Every figure below is from `signoff run signoff/stimdriver.toml`, on the
schematic netlists of every block (no layout is drawn yet), at the corners
tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C) and fast_hot (ff, 3.6 V, 70 C),
or over 50 fixed-seed mismatch samples at tt where the row asks for them. The
Verilog-A model, the layout and the logic's flow are not built, so their rows
stand on `signoff/pending` and the run ends SIGNOFF OPEN. Only a last line of
SIGNOFF PASS is signed off.

| figure | limit | worst | corners or samples | bench |
|---|---|---|---|---|
| pulse charge error at code 63, whole channel with logic | 3 % | 0.68 % | 0.45 to 0.68 %, all corners | channel |
| residual over 60 cycles, anodic one code high | 50 mV (stretch 40 mV) | 33.8 mV | 28.0 to 33.8 mV, all corners | residual |
| sink full-scale error at code 63 | 3 % | 0.07 % | all corners | fullscale |
| source full-scale error at code 63 | 3 % | 0.30 % | all corners | fullscale |
| sink current change, 0.5 V to vdd - 0.7 V | 1 % | 0.085 % | all corners | compliance |
| source current change, 0.5 V to vdd - 0.7 V | 1 % | 0.002 % | all corners | compliance |
| anodic minus cathodic at code 60, sigma | 1 % | 0.54 % | 50 samples at tt | linearity |
| sink DNL / INL | 0.5 / 1 LSB | 0.23 / 0.14 LSB | worst of 50 samples | linearity |
| source DNL / INL | 0.5 / 1 LSB | 0.20 / 0.13 LSB | worst of 50 samples | linearity |
| sink / source loop phase margin, codes 1, 8, 63 | 60 deg | 83.7 / 76.0 deg | all corners | stability |
| sink / source settling to 1 % from the logic edge | 2 us | 0.67 / 0.81 us | all corners | settling |
| quiescent current, vdd plus bias | 120 uA | 75.3 uA | tt | quiescent |
| self-checking logic bench failures | 0 | 0 | one run | logic |

The project's own rows guard cases of the design reviews (doc/design_review.rst).

| figure | limit | worst | corners | bench |
|---|---|---|---|---|
| residual, cathodic 63 on a balance-only unit | 50 mV | 34.0 mV | all | residual_top |
| residual, anodic three codes low | 50 mV | 35.5 mV | all | residual_low |
| anodic code rise from the lower comparator | at least 1 LSB | 3 LSB | all | residual_low |
| electrode charge at power-up, dvdd 1 ms late | 10 pC | 0.52 pC | slow_cold, fast_hot | powerup |
| vdd current while dvdd is absent | 120 uA | 71.4 uA | slow_cold, fast_hot | powerup |
| net charge when stim_en falls in mid-cycle | 100 pC | 31.6 pC | tt | abort |

## 3. Getting started

The project needs these tools, all of which are on the design machines: the
`signoff` command (the project's sign-off, of which only a last line of
SIGNOFF PASS is signed off), ngspice 45 with d_cosim and its Icarus library,
Icarus Verilog 13, Python 3.11 with numpy and pytest, GNU make, and the IHP
SG13G2 PDK under `$PDK_ROOT`. Two commands set up and run everything:

| command | what it does |
|---|---|
| `make channel` | installs numpy and pytest, builds the logic, and runs the whole channel with its logic for two cycles at code 63 at the typical corner |
| `make test` | installs numpy and pytest, builds the logic, and passes the tests: the measurement package's tests and the logic's self-checking testbench |

`.ci/run` runs `make all`, then `signoff run` on each configuration in
`signoff/`, prints `signoff/pending`, and runs `make test`.

## 4. Contents

| folder | contents |
|---|---|
| `design/` | one SPICE subcircuit a block; leaf cells of kit devices, and the parents regcas_sink, regcas_source, window and channel |
| `rtl/` | balance logic (SystemVerilog) and its d_cosim shell |
| `benches/` | ngspice testbenches, one a figure group |
| `stimdriver/` | Python measurement code run after the benches |
| `signoff/` | sign-off configuration, the locked limits, and the pending list |
| `tests/` | pytest tests, the logic testbench, test inputs (`cases/`) and planted faults (`faults/`) |
| `doc/` | block notes, the design review table and the design failures |
