* fixture
.include level.spice

.subckt fixture a b
xlevel a b level
.ends fixture
