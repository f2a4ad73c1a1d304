* small pad for the canonical form, first writing
.subckt stage IN OUT VDD VSS
X0 OUT IN S VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.3 ps=1.6 w=1 l=0.15
X1 S IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.6 as=0.5 ps=2.5 w=1 l=0.15
X2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4.5 as=1 ps=4.5 w=2 l=0.15
C0 OUT VSS 0.5f
C1 IN OUT 0.2f
C2 S VSUBS 0.04f
.ends stage

.subckt pad PAD IN VDD VSS
Xfirst PAD MID VDD VSS stage
Xsecond MID IN VDD VSS stage
M0 GATE PAD VSS VSS nshort w=1 l=0.15
R0 GATE VDD 1k
C0 PAD VDD 0.3f
C1 PAD MID 0.1f
C2 FLOAT PAD 0.05f
C3 FLOAT VSS 0.02f
C4 MID VSS 0.1f
C5 MID 0 0.15f
C6 GATE MID 0.07f
.ends pad
