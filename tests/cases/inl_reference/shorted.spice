.subckt cap_array TOP REF TOP_R0 VSS
XU0 TOP TOP_R0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Rw0 TOP__a REF 0.5
Rw1 TOP TOP__a 0.5
.ends
