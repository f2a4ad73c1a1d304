* small pad for netlist preparation
.subckt clamp A G VSS
X0 A G VSS VSUBS sky130_fd_pr__esd_nfet_g5v0d10v5 ad=3.767 pd=11.97 as=3.767 ps=11.97 w=5.57 l=0.6
C0 G VSUBS 0.4f
.ends clamp

.subckt pad PAD IN VDD VSS
Xclamp PAD GATE VSS clamp
X1 IN GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=20 l=0.5
R0 GATE VSS 1k
C0 PAD IN 1f
C1 IN PAD 2f
C2 PAD VDD 0.5f
C3 PAD VSS 0.25f
C4 PAD 0 0.125f
C5 VDD VSS 10f
C6 PAD IN 0
C7 GATE VDD 0.3f
.ends pad
