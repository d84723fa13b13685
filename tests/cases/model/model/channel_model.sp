* channel model
.subckt channel_model vdd vss elec hi lo
r1 vdd elec 1k
.ends channel_model
