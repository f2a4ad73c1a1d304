* two branches that only a tie-break can tell apart
.subckt pad PAD VSS
R0 PAD A 1k
R1 PAD B 1k
C0 A VSS 1f
C1 B VSS 1f
C2 A B 0.5f
M0 DA A VSS VSS nshort w=1 l=0.15
M1 DB B VSS VSS nshort w=1 l=0.15
C3 DA PAD 0.2f
C4 DB PAD 0.2f
.ends pad
