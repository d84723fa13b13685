* settling  Phase-edge settling and peak of both DACs at code 63
* ==============================================================================
* settling.sp  Code-63 phases into the electrode, timed from the logic edge
* ==============================================================================

.param sink_code=63 source_code=63
.include settling_run.inc

.control
set num_threads=1
save v(sink_phase) v(source_phase) v(dvdd) i(vmid) v(xdut.gn) v(xdut.gp)
* Where Newton iteration, gmin and source stepping fail, as at ss, 0 C and
* 3.6 V, ngspice's default power-on fallback of 10 us in 100 ns steps failed
* too, and one of 20 us in 10 ns steps found the operating point
* (doc/failures.rst, note 33).
optran 1 1 1 10n 20u 0
tran 10n 121u 0 50n

* Drive in units of dvdd, so the post takes the edge at 0.5 at every corner
let v_logic   = (v(sink_phase) + v(source_phase))/v(dvdd)
let i_cath    = i(vmid)
let i_anod    = i(vmid)
let gate_cath = v(xdut.gn)
let gate_anod = v(xdut.gp)
set wr_singlescale
set wr_vecnames
wrdata settling.txt v_logic i_cath i_anod gate_cath gate_anod
.endc

.end
