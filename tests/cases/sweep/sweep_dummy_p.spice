* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_dummy_p VDD
XD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XD3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XD4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XD5 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XD6 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
.ends
