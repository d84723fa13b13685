* unended
.subckt leaf a b
r1 a b 1k
