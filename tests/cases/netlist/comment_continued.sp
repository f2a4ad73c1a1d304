* inline comment on a line that continues
.subckt note A B
C0 A $ wide metal
+ B 1f
.ends note
