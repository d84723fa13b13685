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
* The charge tolerance stays at ngspice's default of 10 fC. Looser ones let
* runs stop at window decisions and at clock edges (doc/failures.rst, notes
* 15 and 16). A rare stop at a clock edge, in the co-simulation, remains at
* the default (note 16).
save i(vmid)
tran 1u 420u 0 1u
let i_elec = i(vmid)
set wr_singlescale
set wr_vecnames
wrdata charge.txt i_elec
.endc

.end
