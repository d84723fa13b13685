* cycle_end  One cycle and its end-of-cycle decision from a stated residual
* ==============================================================================
* cycle_end.sp  One cycle from start_mv, through the decision at 215 us
* ==============================================================================
* stim_en falls before the second cycle could start, so the anodic code after
* 215 us holds the trim step that the logic took from the window.

.param code=62 trim=1 stim_stop=110u start_mv=0
.include channel_run.inc

.control
set num_threads=1
set xtrtol=7
save v(elec) v(mid) v(anod_code) v(xdut.xwin.outhi) v(xdut.xwin.outlo) v(hi) v(lo)
tran 1u 220u 0 1u

let reached = time[length(time) - 1]
if reached < 220u - 1n
  echo "Error: transient stopped at $&reached s"
  quit 1
end

* Residual after the anodic phase, and at the end of the run
meas tran rest_v     find v(elec)      at=210u
meas tran rest_mid_v find v(mid)       at=210u
meas tran code_start find v(anod_code) at=16u
meas tran code_end   find v(anod_code) at=219u
let rest_mv   = 1000*(rest_v - rest_mid_v)
let trim_step = code_end - code_start
print rest_mv trim_step

set wr_singlescale
set wr_vecnames
wrdata cycle_end.txt v(elec) v(mid) v(xdut.xwin.outhi) v(xdut.xwin.outlo) v(hi) v(lo)
.endc

.end
