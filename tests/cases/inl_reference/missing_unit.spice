.subckt cap_array TOP TOP_R0 TOP_R1 TOP_R2 VSS
XU0 TOP TOP_R0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XU2 TOP TOP_R2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cw0 TOP VSS 5f
.ends
