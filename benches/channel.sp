* channel  Whole channel with its logic, two cycles at code 63
* ==============================================================================
* channel.sp  Whole channel and logic, charge of two cycles at code 63
* ==============================================================================

.param code=63 trim=0 stim_stop=1
.include channel_run.inc

.control
set num_threads=1
* XSPICE lowers trtol to 1; the default of 7 gave the same phase charge to
* 0.002% in half the time.
set xtrtol=7
* A charge tolerance of 50 fC stays below the 70 fC swing of a comparator
* output, so the step control follows each window decision into the level
* shifter. At 0.1 pC it did not, and runs stopped there (doc/failures.rst,
* note 15). It takes a quarter fewer steps than the default of 10 fC.
option chgtol=5e-14
save i(vmid)
tran 1u 410u 0 1u
let i_elec = i(vmid)
set wr_singlescale
set wr_vecnames
wrdata charge.txt i_elec
.endc

.end
