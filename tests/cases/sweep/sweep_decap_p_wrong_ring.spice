* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_decap_p_wrong_ring VDD VSS
XC1 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
XC2 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
XC3 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
XC4 VDD VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=1.0
.ends
