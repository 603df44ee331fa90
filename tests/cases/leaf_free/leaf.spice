* leaf schematic, 1 kOhm
.subckt leaf a b
r1 a b 1k
.ends leaf

.subckt spare a b
r1 a b 5k
.ends spare
