* abort  Charge left on the electrode when stim_en falls mid-cycle
* ==============================================================================
* abort.sp  stim_en dropped at clock 10 of the second cycle, code 63
* ==============================================================================

* The second cycle starts at 215 us, and its clock 10 (the last cathodic clock)
* begins at 265 us.
.param code=63 trim=0 stim_stop=266u
.include channel_run.inc

* ------------------------------------------------------------------------------
* Net charge
* ------------------------------------------------------------------------------
* The charge is read from the 100 nF, so 1 mV across it is 100 pC. mid is
* fixed, so the change of e1 is the change across the capacitor.
.meas tran start_v  find v(e1) at=0
.meas tran after_v  find v(e1) at=340u
.meas tran end_v    find v(e1) at=620u
.meas tran imbalance_pc param='abs(end_v - start_v)*100n*1e12'
.meas tran late_pc      param='abs(end_v - after_v)*100n*1e12'

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* Each phase holds its enable high for 50 us, so the time high counts them.
* The third cycle would run from 415 us to 535 us.
.meas tran sink_time    integ v(sink_on)   from=0    to=620u
.meas tran source_time  integ v(source_on) from=0    to=620u
.meas tran sink_late    integ v(sink_on)   from=340u to=620u
.meas tran source_late  integ v(source_on) from=340u to=620u
.meas tran cathodic_phases param='sink_time/(dvdd*50u)'
.meas tran anodic_phases   param='source_time/(dvdd*50u)'
.meas tran late_phase_us   param='abs(sink_late + source_late)/dvdd*1e6'

.save v(e1) v(sink_on) v(source_on)
.tran 1u 625u 0 1u

.control
set num_threads=1
* trtol of the cycle benches
set xtrtol=7
* The charge tolerance stays at ngspice's default of 10 fC. Looser ones let
* runs stop at window decisions and at clock edges (doc/failures.rst, notes
* 15 and 16). A rare stop at a clock edge, in the co-simulation, remains at
* the default (note 16).
.endc

.end
