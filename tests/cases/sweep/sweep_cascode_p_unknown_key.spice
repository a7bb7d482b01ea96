* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_cascode_p_unknown_key D G1 G2 S VDD
XA1 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XA2 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XA3 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XA4 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XB1 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XB2 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XB3 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
XB4 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5
.ends
