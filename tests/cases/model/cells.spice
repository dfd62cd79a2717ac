* a divider standing in for the cells
.subckt divider top bottom middle
r1 top middle 1k
r2 middle bottom 1k
.ends divider
