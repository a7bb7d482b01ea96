.subckt cap_array TOP REF
+ TOP_R0 REF0_R0 TOP_R1 REF1_R1 TOP_R2 REF2_R2 TOP_R3 REF3_R3
+ TOP_R4 REF3_R4 TOP_R5 REF2_R5 TOP_R6 REF1_R6 TOP_R7 REF0_R7
+ TOP_R8 REF0_R8 TOP_R9 REF1_R9 TOP_R10 REF2_R10 TOP_R11 REF3_R11
+ TOP_R12 REF3_R12 TOP_R13 REF2_R13 TOP_R14 REF1_R14 TOP_R15 REF0_R15
+ VSS
XT0 TOP TOP_R0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR0 REF REF0_R0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT1 TOP TOP_R1 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR1 REF REF1_R1 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT2 TOP TOP_R2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR2 REF REF2_R2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT3 TOP TOP_R3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR3 REF REF3_R3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT4 TOP TOP_R4 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR4 REF REF3_R4 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT5 TOP TOP_R5 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR5 REF REF2_R5 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT6 TOP TOP_R6 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR6 REF REF1_R6 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT7 TOP TOP_R7 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR7 REF REF0_R7 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT8 TOP TOP_R8 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR8 REF REF0_R8 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT9 TOP TOP_R9 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR9 REF REF1_R9 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT10 TOP TOP_R10 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR10 REF REF2_R10 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT11 TOP TOP_R11 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR11 REF REF3_R11 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT12 TOP TOP_R12 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR12 REF REF3_R12 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT13 TOP TOP_R13 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR13 REF REF2_R13 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT14 TOP TOP_R14 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR14 REF REF1_R14 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XT15 TOP TOP_R15 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XR15 REF REF0_R15 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
.ends
