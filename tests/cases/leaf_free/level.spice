* level above the leaf
.include leaf.spice

.subckt level a b
xleaf a b leaf
.ends level
