* residual_top  Residual over 60 cycles, cathodic 63, trim start +1
* ==============================================================================
* residual_top.sp  60 cycles at cathodic 63, anodic on a balance-only unit
* ==============================================================================

.param code=63 trim=1 stim_stop=1
.include channel_run.inc

.control
set num_threads=1
* XSPICE lowers trtol to 1; the default of 7 gave the same phase charge to
* 0.002% in half the time.
set xtrtol=7
* The charge tolerance stays at ngspice's default of 10 fC. Looser ones let
* runs stop at window decisions and at clock edges (doc/failures.rst, notes
* 15 and 16). The last stop at a clock edge, in the co-simulation, went with
* the 100 fF wire load of each logic output (note 29).
* reltol 3e-4 in place of the configuration's 1e-4 takes about a quarter off
* a run and moved no cycle-end residual of a 10-cycle deck by more than
* 0.001 mV (note 32). It lost this deck's operating point only while that came
* from the power-on fallback, before the array fingers were merged.
option reltol=3e-4
save v(elec) v(mid) v(anod_code)
tran 1u 12016u 0 1u

* Trim movement. hi and lo also toggle during every phase, when the electrode
* sits 0.63 V away through its 5 kOhm, so only the code shows what the logic
* took from them at the cycle ends.
meas tran anod_code_start find v(anod_code) at=16u
meas tran anod_code_end find v(anod_code) at=12014u
let trim_rise = anod_code_end - anod_code_start
print trim_rise

let v_elec = v(elec)
let v_mid = v(mid)
set wr_singlescale
set wr_vecnames
wrdata residual.txt v_elec v_mid
.endc

.end
