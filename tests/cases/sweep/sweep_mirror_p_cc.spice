* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_mirror_p_cc REF OUT VDD
XA1 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XA2 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XA3 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XA4 REF REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XB1 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XB2 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XB3 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XB4 OUT REF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
.ends
