* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_mimarray TA TB A_R0 B_R0 A_R1 B_R1 A_R2 B_R2 A_R3 B_R3 VSS
XCA0 TA A_R0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCB0 TB B_R0 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCA1 TA A_R1 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCB1 TB B_R1 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCA2 TA A_R2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCB2 TB B_R2 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCA3 TA A_R3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XCB3 TB B_R3 sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
.ends
