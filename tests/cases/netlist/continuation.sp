* continuation lines and inline comments
.subckt cont A
+ B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=2.5
+ as=0.5 ps=2.5 w=1 l=0.15
C0 A VSS 1.5f $ **FLOATING
C1 B VSS 2f ; trailing note
R0 A B
+ 100
.ends cont
