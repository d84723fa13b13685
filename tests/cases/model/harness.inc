* harness
.include design/channel.sp
.param start_mv=0 c_elec=100n
xdut vdd 0 elec
+ hi lo channel
