* settling_low  Phase-start peak of both DACs at one code below 63
* ==============================================================================
* settling_low.sp  Peak current at a phase start, both sides at one code
* ==============================================================================
* Both sides take the code, 1 unless signoff sets it (a row's at, or --at).
* Over the codes 1 to 63 at the three corners (make peak-sweep), the source
* peak was largest at code 1 at every corner. The sink peak was flat within
* 0.3 percentage points from code 24 to 63, and largest at code 50
* (fast_hot), so the rows run this deck at codes 1 and 50.

.param code=1
.param sink_code={code}
.param source_code={code}
.include settling_run.inc

.control
set num_threads=1
save v(sink_phase) v(source_phase) v(dvdd) i(vmid)
* Where Newton iteration, gmin and source stepping fail, as at ss, 0 C and
* 3.6 V, ngspice's default power-on fallback of 10 us in 100 ns steps failed
* too, and one of 20 us in 10 ns steps found the operating point
* (doc/failures.rst, note 33).
optran 1 1 1 10n 20u 0
tran 10n 121u 0 50n

let v_logic = (v(sink_phase) + v(source_phase))/v(dvdd)
let i_cath  = i(vmid)
let i_anod  = i(vmid)
set wr_singlescale
set wr_vecnames
wrdata settling.txt v_logic i_cath i_anod
.endc

.end
