* quiescent  Supply current of the whole channel with stimulation off
* ==============================================================================
* quiescent.sp  Idle vdd and dvdd current, whole channel and logic
* ==============================================================================

* stim_en falls at 4 us, before the first clock edge at 5 us, so the logic
* never starts a cycle and every output stays low.
.param code=63 trim=0 stim_stop=4u
.include channel_run.inc

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The current is averaged over a transient because an operating point that
* fails falls back to a transient one and can leave the latches metastable.
.meas tran ivdd      avg i(vvdd)     from=100u to=220u
.meas tran idvdd     avg i(vdvdd)    from=100u to=220u
.meas tran ivdd_late avg i(vvdd)     from=180u to=220u
.meas tran sink_peak max v(sink_on)  from=5u   to=220u
.meas tran idd_ua       param='-ivdd*1e6'
.meas tran dvdd_na      param='-idvdd*1e9'
.meas tran drift_na     param='(ivdd - ivdd_late)*1e9'
.meas tran sink_on_seen param='sink_peak > dvdd/2'

.save i(vvdd) i(vdvdd) v(sink_on)
.tran 1u 220u 0 2.5u

.control
set num_threads=1
* trtol of the cycle benches
set xtrtol=7
* A charge tolerance of 0.1 pC takes 40 % fewer time steps than the default
* and moved a four-cycle residual by under 1 uV.
option chgtol=1e-13
.endc

.end
