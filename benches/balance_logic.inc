* ==============================================================================
* balance_logic.inc  Balance logic in d_cosim with its bridges
* ==============================================================================

.subckt balance_logic rst_n stim_en cath0 cath1 cath2 cath3 cath4 cath5 trim0 trim1 trim2 hi lo
+ sink_b0 sink_b1 sink_b2 sink_b3 sink_b4 sink_b5 sink_on
+ src_b0 src_b1 src_b2 src_b3 src_b4 src_b5 src_e0 src_e1 src_e2 source_on
+ anod0 anod1 anod2 anod3 anod4 anod5 anod6

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* An event-domain oscillator, so the clock adds no analog edges of its own. A
* start phase just past 180 degrees holds it low until its first rise at 5 us.

aclock 0 clk logic_clock
.model logic_clock d_osc cntl_array=[-1 1] freq_array=[200k 200k] duty_cycle=0.5
+ init_phase=180.000001 rise_delay=1p fall_delay=1p

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

ainputs [rst_n stim_en cath0 cath1 cath2 cath3 cath4 cath5 trim0 trim1 trim2 hi lo]
+ [d_rst_n d_stim_en d_cath0 d_cath1 d_cath2 d_cath3 d_cath4 d_cath5 d_trim0 d_trim1 d_trim2 d_hi d_lo]
+ logic_input
.model logic_input adc_bridge in_low={0.3*dvdd} in_high={0.7*dvdd}

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* d_cosim maps the first node of each bracket to the top bit of the vector.

alogic [clk d_rst_n d_stim_en d_cath5 d_cath4 d_cath3 d_cath2 d_cath1 d_cath0 d_trim2 d_trim1 d_trim0 d_hi d_lo]
+ [d_sink5 d_sink4 d_sink3 d_sink2 d_sink1 d_sink0 d_sink_on
+  d_src5 d_src4 d_src3 d_src2 d_src1 d_src0 d_ext2 d_ext1 d_ext0 d_source_on
+  d_anod6 d_anod5 d_anod4 d_anod3 d_anod2 d_anod1 d_anod0]
+ balance_model
.model balance_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/balance_shell.vvp"]

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The bridges ramp in 2 ns. With 0.5 ns and 1 ns ramps, the 60-cycle runs at
* fast_hot on both extracted arrays stopped with a time step too small at the
* instant the logic outputs reached their bridges (doc/failures.rst, note 23).
* Both edges of a phase move alike, so the phase charge should not move.

aoutputs [d_sink0 d_sink1 d_sink2 d_sink3 d_sink4 d_sink5 d_sink_on
+ d_src0 d_src1 d_src2 d_src3 d_src4 d_src5 d_ext0 d_ext1 d_ext2 d_source_on
+ d_anod0 d_anod1 d_anod2 d_anod3 d_anod4 d_anod5 d_anod6]
+ [a_sink0 a_sink1 a_sink2 a_sink3 a_sink4 a_sink5 a_sink_on
+ a_src0 a_src1 a_src2 a_src3 a_src4 a_src5 a_ext0 a_ext1 a_ext2 a_source_on
+ a_anod0 a_anod1 a_anod2 a_anod3 a_anod4 a_anod5 a_anod6]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n

rsink0    a_sink0     sink_b0    1k
rsink1    a_sink1     sink_b1    1k
rsink2    a_sink2     sink_b2    1k
rsink3    a_sink3     sink_b3    1k
rsink4    a_sink4     sink_b4    1k
rsink5    a_sink5     sink_b5    1k
rsinkon   a_sink_on   sink_on    1k
rsrc0     a_src0      src_b0     1k
rsrc1     a_src1      src_b1     1k
rsrc2     a_src2      src_b2     1k
rsrc3     a_src3      src_b3     1k
rsrc4     a_src4      src_b4     1k
rsrc5     a_src5      src_b5     1k
rext0     a_ext0      src_e0     1k
rext1     a_ext1      src_e1     1k
rext2     a_ext2      src_e2     1k
rsourceon a_source_on source_on  1k
ranod0    a_anod0     anod0      1k
ranod1    a_anod1     anod1      1k
ranod2    a_anod2     anod2      1k
ranod3    a_anod3     anod3      1k
ranod4    a_anod4     anod4      1k
ranod5    a_anod5     anod5      1k
ranod6    a_anod6     anod6      1k

* The wire from the logic to each level shifter of the channel, about 100 fF
* behind the output's 1 kOhm, as a logic output drives it. Without it the
* cycle-sweep case elec10k_code8_plus2 stopped with a time step too small
* 1 ns after a clock edge (doc/failures.rst, notes 23 and 29).
csink0    sink_b0    0 100f
csink1    sink_b1    0 100f
csink2    sink_b2    0 100f
csink3    sink_b3    0 100f
csink4    sink_b4    0 100f
csink5    sink_b5    0 100f
csinkon   sink_on    0 100f
csrc0     src_b0     0 100f
csrc1     src_b1     0 100f
csrc2     src_b2     0 100f
csrc3     src_b3     0 100f
csrc4     src_b4     0 100f
csrc5     src_b5     0 100f
cext0     src_e0     0 100f
cext1     src_e1     0 100f
cext2     src_e2     0 100f
csourceon source_on  0 100f

.ends balance_logic
