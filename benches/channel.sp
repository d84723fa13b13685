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
* A charge tolerance of 0.1 pC takes 40 % fewer time steps than the default
* and moved a four-cycle residual by under 1 uV.
option chgtol=1e-13
save i(vmid)
* A step cap of 2.5 us let 6 of 50 mismatch samples at fast_hot stop with a
* time step too small. The 1 us cap took two of them through, and four still
* stop (doc/failures.rst, note 14).
tran 1u 410u 0 1u
let i_elec = i(vmid)
set wr_singlescale
set wr_vecnames
wrdata charge.txt i_elec
.endc

.end
