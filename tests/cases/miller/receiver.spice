* two levels of hierarchy above the input buffer, as Magic writes them
.subckt sky130_fd_io__gpiov2_in_buf OUT IN_H a_36_n802# VDDIO_Q VSSD
X0 a_249_n802# IN_H VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.8
X1 a_249_n802# IN_H a_36_n802# VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.8
X2 a_36_n802# IN_H a_249_n802# VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.8
X3 a_36_n802# IN_H a_219_1865# VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=1.325 ps=10.53 w=5 l=0.8
X4 a_219_1865# VSSD VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X5 OUT a_36_n802# VSSD VSSD sky130_fd_pr__nfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X6 OUT a_36_n802# VDDIO_Q VDDIO_Q sky130_fd_pr__pfet_g5v0d10v5 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
C0 a_36_n802# VSSD 1.5f
.ends
.subckt sky130_fd_io__gpiov2_ibuf_se IN_H OUT sky130_fd_io__gpiov2_in_buf_0/a_36_n802# VDDIO_Q VSSD
Xsky130_fd_io__gpiov2_in_buf_0 OUT IN_H sky130_fd_io__gpiov2_in_buf_0/a_36_n802# VDDIO_Q VSSD
+ sky130_fd_io__gpiov2_in_buf
.ends
.subckt sky130_fd_io__top_gpiov2 PAD IN VDDIO_Q VSSD
R0 PAD IN_H sky130_fd_pr__res_generic_po w=1 l=10
Xsky130_fd_io__gpiov2_ibuf_se_0 IN_H IN sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_in_buf_0/a_36_n802#
+ VDDIO_Q VSSD sky130_fd_io__gpiov2_ibuf_se
C0 sky130_fd_io__gpiov2_ibuf_se_0/sky130_fd_io__gpiov2_in_buf_0/a_36_n802# PAD 0.02f
.ends
