* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_mirror_p_abab REF OUT VDD
XA1 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XA2 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XA3 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XA4 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB1 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB2 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB3 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB4 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB5 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB6 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB7 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XB8 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
.ends
