* settling_low  Phase-start peak of both DACs at code 1
* ==============================================================================
* settling_low.sp  Peak current at a phase start, code 1
* ==============================================================================
* Code 1 gives the largest peak of the 63 codes at each corner (make
* peak-sweep, which sets code through signoff's --at).

.param code=1
.param code_bit0={floor(code/1)  - 2*floor(code/2)}
.param code_bit1={floor(code/2)  - 2*floor(code/4)}
.param code_bit2={floor(code/4)  - 2*floor(code/8)}
.param code_bit3={floor(code/8)  - 2*floor(code/16)}
.param code_bit4={floor(code/16) - 2*floor(code/32)}
.param code_bit5={floor(code/32) - 2*floor(code/64)}
.include settling_run.inc

.control
set num_threads=1
save v(sink_phase) v(source_phase) v(dvdd) i(vmid)
tran 10n 121u 0 50n

let v_logic = (v(sink_phase) + v(source_phase))/v(dvdd)
let i_cath  = i(vmid)
let i_anod  = i(vmid)
set wr_singlescale
set wr_vecnames
wrdata settling.txt v_logic i_cath i_anod
.endc

.end
