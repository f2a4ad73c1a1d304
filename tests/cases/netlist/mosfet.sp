* MOSFET element among subckt devices
.subckt inv A Y VDD VSS
M0 Y A VSS VSS nshort w=1 l=0.15
M1 Y A VDD VDD pshort w=2 l=0.15
.ends inv
