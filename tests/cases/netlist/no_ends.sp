* subckt left open
.subckt open A B
R0 A B 1k
