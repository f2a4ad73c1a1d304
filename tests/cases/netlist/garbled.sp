* capacitor value that is not a number
.subckt pad PAD VSS
R0 PAD A 1k
C0 A VSS wide
.ends pad
