* ==============================================================================
* channel_model.sp  Verilog-A model of the channel, pin for pin
* ==============================================================================
* The parameters are .params of the including deck, as the model bench
* characterises them at its corner.

.subckt channel_model vdd vss dvdd ibias elec
+ sink0 sink1 sink2 sink3 sink4 sink5 sink_on
+ source0 source1 source2 source3 source4 source5 extra0 extra1 extra2 source_on
+ hi lo

* ------------------------------------------------------------------------------
* Sink side
* ------------------------------------------------------------------------------
nsink_amp sink_on sink_drive vss dvdd sink_amp
nsink     elec vss dvdd sink_drive sink0 sink1 sink2 sink3 sink4 sink5 sink_dac_model

* ------------------------------------------------------------------------------
* Source side
* ------------------------------------------------------------------------------
nsource_amp source_on source_drive vss dvdd source_amp
nsource     vdd elec vss dvdd source_drive source0 source1 source2 source3 source4 source5
+           extra0 extra1 extra2 source_dac_model

* ------------------------------------------------------------------------------
* Window
* ------------------------------------------------------------------------------
nwindow elec hi lo vdd vss dvdd window_model

* bias input, near the level of the transistors' own
rbias ibias vss 100k

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.model sink_amp cascode_amp t_delay={sink_t_delay} t_ramp={sink_t_ramp}
.model source_amp cascode_amp t_delay={source_t_delay} t_ramp={source_t_ramp}

.model sink_dac_model sink_dac
+ i_bit0={sink_i_bit0} i_bit1={sink_i_bit1} i_bit2={sink_i_bit2}
+ i_bit3={sink_i_bit3} i_bit4={sink_i_bit4} i_bit5={sink_i_bit5}
+ compliance={sink_compliance} v_nominal={v_nominal}

.model source_dac_model source_dac
+ i_bit0={source_i_bit0} i_bit1={source_i_bit1} i_bit2={source_i_bit2}
+ i_bit3={source_i_bit3} i_bit4={source_i_bit4} i_bit5={source_i_bit5}
+ i_extra={source_i_extra} compliance={source_compliance} v_nominal={v_nominal}
+ gain_error={source_gain_error}

.model window_model window
+ ladder_high={ladder_high} ladder_low={ladder_low}
+ offset_high={offset_high} offset_low={offset_low}

.ends channel_model
