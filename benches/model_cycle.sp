* model_cycle  One cycle for the model's charge per phase
* ==============================================================================
* model_cycle.sp  Electrode current of one cycle at cathodic 62
* ==============================================================================
* The model bench runs this deck on the transistors and on the model, so it
* probes no node inside the channel.

.param code=62 trim=1 stim_stop=110u
.include channel_run.inc

.control
set num_threads=1
set xtrtol=7
save i(vmid) v(elec) v(mid)
tran 1u 220u 0 1u

let reached = time[length(time) - 1]
if reached < 220u - 1n
  echo "Error: transient stopped at $&reached s"
  quit 1
end

let i_elec = i(vmid)
let v_elec = v(elec)
let v_mid = v(mid)
set wr_singlescale
set wr_vecnames
wrdata cycle.txt i_elec v_elec v_mid
.endc

.end
