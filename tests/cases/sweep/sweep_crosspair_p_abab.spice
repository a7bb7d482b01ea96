* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_crosspair_p_abab A B S VDD
XA1 A B S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XA2 A B S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XA3 A B S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XA4 A B S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XB1 B A S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XB2 B A S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XB3 B A S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
XB4 B A S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
.ends
