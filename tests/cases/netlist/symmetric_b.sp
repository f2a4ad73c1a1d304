* the same branches in the other order
.subckt pad PAD VSS
C4 Q PAD 0.2f
M1 Q N VSS VSS nshort w=1 l=0.15
C1 N VSS 1f
R1 PAD N 1k
C2 N P 0.5f
M0 R P VSS VSS nshort w=1 l=0.15
C3 R PAD 0.2f
C0 P VSS 1f
R0 PAD P 1k
.ends pad
