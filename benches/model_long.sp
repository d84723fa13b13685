* model_long  2000 cycles of the channel model
* ==============================================================================
* model_long.sp  Long run of the model with the balance logic
* ==============================================================================
* Run on the model only. The model runs replace the cathodic code sources
* where a case steps the amplitude.

.param code=62 trim=1 stim_stop=1
.include channel_run.inc

.control
set num_threads=1
set xtrtol=7
save v(elec) v(mid) v(anod_code)
tran 1u 400016u 0 1u

let reached = time[length(time) - 1]
if reached < 400016u - 1n
  echo "Error: transient stopped at $&reached s"
  quit 1
end

let v_elec = v(elec)
let v_mid = v(mid)
let anod_code = v(anod_code)
set wr_singlescale
set wr_vecnames
wrdata long.txt v_elec v_mid anod_code
.endc

.end
