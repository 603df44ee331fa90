* cells netlist
* leaf, extracted: 2 kOhm
.subckt leaf a b
r1 a mid 1k
r2 mid b 1k
.ends leaf
