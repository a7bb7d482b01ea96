* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_cascode_p_abba D G1 G2 S VDD
XA1 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XA2 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XA3 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XA4 X G1 S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XB1 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XB2 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XB3 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
XB4 D G2 X VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0
.ends
