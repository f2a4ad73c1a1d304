* hand-made prepared netlist for the circuit file writer
.subckt padcell PAD DM[0] VDD VSS
X1 PAD n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.5
X2 n1 DM[0] sky130_fd_pr__res_generic_po w=0.33 l=4
R3 PAD n2 sky130_fd_pr__res_generic_m1 w=0.26 l=10m
R4 n2 VSS 150
C1 PAD VSS 1f
.ends padcell
