Balance logic smoke test through d_cosim

* ==============================================================================
* logic_smoke.sp  Balance logic bridges and port order in ngspice
* ==============================================================================

.include balance_logic.inc

* ------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------
* Cathodic code 37 and trim start +1 read differently with any bus reversed.
* hi in the first idle phase lowers the trim, lo in the second raises it, and
* the third cycle runs at cathodic 63 to reach code 64 on source_extra.

vlogic  logic_high 0 {dvdd}
vrst    rst_drive  0 pwl(0 0 2u 0 2.01u {dvdd})
vstim   stim_drive 0 pwl(0 0 3u 0 3.01u {dvdd})
vhi     hi_drive   0 pwl(0 0 140u 0 140.01u {dvdd} 220u {dvdd} 220.01u 0)
vlo     lo_drive   0 pwl(0 0 340u 0 340.01u {dvdd} 420u {dvdd} 420.01u 0)
vcode   code_drive 0 pwl(0 0 310u 0 310.01u {dvdd})

rrst    rst_drive  rst_n    1k
rstim   stim_drive stim_en  1k
rhi     hi_drive   hi       1k
rlo     lo_drive   lo       1k
rcath0  logic_high cath0    1k
rcath1  code_drive cath1    1k
rcath2  logic_high cath2    1k
rcath3  code_drive cath3    1k
rcath4  code_drive cath4    1k
rcath5  logic_high cath5    1k
rtrim0  logic_high trim0    1k
rtrim1  0          trim1    1k
rtrim2  0          trim2    1k

xlogic rst_n stim_en cath0 cath1 cath2 cath3 cath4 cath5 trim0 trim1 trim2 hi lo
+ sink_b0 sink_b1 sink_b2 sink_b3 sink_b4 sink_b5 sink_on
+ src_b0 src_b1 src_b2 src_b3 src_b4 src_b5 src_e0 src_e1 src_e2 source_on
+ anod0 anod1 anod2 anod3 anod4 anod5 anod6
+ balance_logic

* ------------------------------------------------------------------------------
* Code read-back
* ------------------------------------------------------------------------------
* source_extra is read with binary weights to expose its bit order.

bsink   sink_code   0 v = (v(sink_b0) + 2*v(sink_b1) + 4*v(sink_b2) + 8*v(sink_b3)
+                        + 16*v(sink_b4) + 32*v(sink_b5)) / dvdd
bsource source_code 0 v = (v(src_b0) + 2*v(src_b1) + 4*v(src_b2) + 8*v(src_b3)
+                        + 16*v(src_b4) + 32*v(src_b5) + v(src_e0) + v(src_e1) + v(src_e2)) / dvdd
bextra  extra_code  0 v = (v(src_e0) + 2*v(src_e1) + 4*v(src_e2)) / dvdd
banod   anod_value  0 v = (v(anod0) + 2*v(anod1) + 4*v(anod2) + 8*v(anod3)
+                        + 16*v(anod4) + 32*v(anod5) + 64*v(anod6)) / dvdd

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.meas tran sink_rise    when v(sink_on)='dvdd/2' rise=1
.meas tran sink_fall    when v(sink_on)='dvdd/2' fall=1
.meas tran sink_rise2   when v(sink_on)='dvdd/2' rise=2
.meas tran source_rise  when v(source_on)='dvdd/2' rise=1
.meas tran source_fall  when v(source_on)='dvdd/2' fall=1
.meas tran sink_read    find v(sink_code)   at=40u
.meas tran source_read  find v(source_code) at=100u
.meas tran anod_read    find v(anod_value)  at=110u
.meas tran anod_hi_read find v(anod_value)  at=310u
.meas tran top_read     find v(source_code) at=500u
.meas tran extra_read   find v(extra_code)  at=500u
.meas tran anod_lo_read find v(anod_value)  at=500u

.meas tran first_sink_on_us   param='sink_rise * 1e6'
.meas tran cathodic_us        param='(sink_fall - sink_rise) * 1e6'
.meas tran interphase_us      param='(source_rise - sink_fall) * 1e6'
.meas tran anodic_us          param='(source_fall - source_rise) * 1e6'
.meas tran period_us          param='(sink_rise2 - sink_rise) * 1e6'
.meas tran sink_code_read     param='sink_read'
.meas tran source_code_read   param='source_read'
.meas tran anod_code_start    param='anod_read'
.meas tran anod_code_after_hi param='anod_hi_read'
.meas tran source_code_top    param='top_read'
.meas tran source_extra_read  param='extra_read'
.meas tran anod_code_after_lo param='anod_lo_read'

.save v(sink_on) v(source_on) v(sink_code) v(source_code) v(extra_code) v(anod_value)

.tran 100n 510u

.control
set num_threads=1
.endc

.end
