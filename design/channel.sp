* ==============================================================================
* channel.sp  Stimulator channel, analog top level
* ==============================================================================

.include bias.sp
.include level_up.sp
.include sink_array.sp
.include source_array.sp
.include regcas_sink.sp
.include regcas_source.sp
.include window.sp

.subckt channel vdd vss dvdd ibias elec
+ sink0 sink1 sink2 sink3 sink4 sink5 sink_on
+ source0 source1 source2 source3 source4 source5 extra0 extra1 extra2 source_on
+ hi lo

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The bench current enters on the sink cascode gate line, which is why the
* arrays take ibias as their cascode bias.
xbias ibias dvdd vbn vbp vcp vrefn vrefp pok pokn ibopn ibopp ibchi ibclo irepn irepp vdd vss bias

* ------------------------------------------------------------------------------
* Level shifters
* ------------------------------------------------------------------------------
xls0  sink0     sb0  sb0n  pokn dvdd vdd vss level_up
xls1  sink1     sb1  sb1n  pokn dvdd vdd vss level_up
xls2  sink2     sb2  sb2n  pokn dvdd vdd vss level_up
xls3  sink3     sb3  sb3n  pokn dvdd vdd vss level_up
xls4  sink4     sb4  sb4n  pokn dvdd vdd vss level_up
xls5  sink5     sb5  sb5n  pokn dvdd vdd vss level_up
xlson sink_on   son  sonb  pokn dvdd vdd vss level_up
xlp0  source0   pb0  pb0n  pokn dvdd vdd vss level_up
xlp1  source1   pb1  pb1n  pokn dvdd vdd vss level_up
xlp2  source2   pb2  pb2n  pokn dvdd vdd vss level_up
xlp3  source3   pb3  pb3n  pokn dvdd vdd vss level_up
xlp4  source4   pb4  pb4n  pokn dvdd vdd vss level_up
xlp5  source5   pb5  pb5n  pokn dvdd vdd vss level_up
xle0  extra0    pe0  pe0n  pokn dvdd vdd vss level_up
xle1  extra1    pe1  pe1n  pokn dvdd vdd vss level_up
xle2  extra2    pe2  pe2n  pokn dvdd vdd vss level_up
xlpon source_on pon  ponb  pokn dvdd vdd vss level_up

* ------------------------------------------------------------------------------
* Sink path
* ------------------------------------------------------------------------------
xsink sb0 sb1 sb2 sb3 sb4 sb5 son sdump vbn ibias xn irepn vss sink_array
xrcs  xn elec vrefn son sonb pokn ibopn irepn gn gn sdump vdd vss regcas_sink

* ------------------------------------------------------------------------------
* Source path
* ------------------------------------------------------------------------------
xsrc  pb0n pb1n pb2n pb3n pb4n pb5n pe0n pe1n pe2n ponb pdump vbp vcp xp irepp vdd source_array
xrcp  xp elec vrefp pon ponb pok ibopp irepp gp gp pdump vdd vss regcas_source

* ------------------------------------------------------------------------------
* Window
* ------------------------------------------------------------------------------
xwin  elec ibchi ibclo hi lo dvdd vdd vss window

* ------------------------------------------------------------------------------
* Wire loads, estimated
* ------------------------------------------------------------------------------
* Both DAC arrays are simulated extracted, so their bit, steering and bus wires
* carry their drawn capacitance and have no estimate here.
xwe   elec  vss cparasitic c=150f   $ output bus to the pad
xwgn  gn    vss cparasitic c=20f
xwgp  gp    vss cparasitic c=20f

.ends channel
