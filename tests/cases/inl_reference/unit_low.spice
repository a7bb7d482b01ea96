.subckt cap_array TOP TOP_R0 VSS
XU0 TOP TOP_R0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cw0 TOP VSS 16.6127845f
.ends
