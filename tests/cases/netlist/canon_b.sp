* the same pad with other net names, element order and port order
.subckt inverter VSS a_40_12# VDD a_7_3#
C9 a_40_12# VSS 0.5f
X7 a_40_12# a_7_3# VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1 pd=4.5 as=1 ps=4.5
C3 VSUBS a_22_5# 0.04f
X4 a_22_5# a_7_3# VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.6 as=0.5 ps=2.5 w=1 l=0.15
C1 a_40_12# a_7_3# 0.2f
X3 a_40_12# a_7_3# a_22_5# VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5 as=0.3 ps=1.6 w=1 l=0.15
.ends inverter

.subckt pad VSS IN PAD VDD
C12 w_n3_n3# VSS 0.02f
R5 VDD m1_9_9# 1k
Xu2 VSS IN VDD a_100_7# inverter
C11 a_100_7# VSS 0.1f
M3 m1_9_9# PAD VSS VSS nshort w=1 l=0.15
C10 PAD w_n3_n3# 0.05f
C7 a_100_7# PAD 0.1f
C13 m1_9_9# a_100_7# 0.07f
Xu1 VSS a_100_7# VDD PAD inverter
C8 VDD PAD 0.3f
C6 a_100_7# VSS 0.15f
.ends pad
