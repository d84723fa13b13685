* channel
.subckt leaf a b
r1 a b 1k
.ends leaf
.subckt channel vdd vss elec hi lo
x1 vdd elec leaf
.ends channel
