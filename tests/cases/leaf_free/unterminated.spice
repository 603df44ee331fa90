* a subcircuit with no end
.subckt leaf a b
r1 a b 1k
