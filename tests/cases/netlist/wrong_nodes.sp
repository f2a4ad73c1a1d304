* instance with one node too few
.subckt leaf A B
R0 A B 10
.ends leaf

.subckt top A
X0 A leaf
.ends top
