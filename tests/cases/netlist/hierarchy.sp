* two-level hierarchy
.subckt leaf IN OUT VSS
R0 IN MID 10
C0 MID VSS 1f
M0 OUT MID VSS VSS nshort w=1 l=0.15
.ends leaf

.subckt middle A Y VSS
Xb A Y VSS leaf
C1 A 0 2f
.ends middle

.subckt top PAD CORE VSS
Xa PAD CORE VSS middle
.ends top
