* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_mimarray_narrow TA TB A_R0 B_R0 A_R1 B_R1 VSS
XCA0 TA A_R0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB0 TB B_R0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCA1 TA A_R1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCB1 TB B_R1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
.ends
