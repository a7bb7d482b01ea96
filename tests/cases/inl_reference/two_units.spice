.subckt cap_array TOP TOP_R0 TOP_R1 VSS
XU0 TOP__a TOP_R0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XU1 TOP TOP_R1__b sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Rw0 TOP TOP__a 12.5
Rw1 TOP_R1 TOP_R1__b 3.4
Cw0 TOP__a TOP_R1__b 0.31f
Cw1 TOP VSS 6e-15
Cw2 TOP__a substrate 4f
Cw3 TOP_R0 VSS 2f
Rsubstrate substrate 0 1m
Rfloat substrate 0 1e15
.ends
