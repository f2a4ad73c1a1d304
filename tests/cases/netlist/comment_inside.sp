* comment line between a line and its continuation
.subckt star A B
R0 A
* sheet value from the layout
+ B 100
.ends star
