* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_diffpair_p_off_grid DA DB GA GB S VDD
XA1 DA GA S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
XA2 DA GA S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
XA3 DA GA S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
XA4 DA GA S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
XB1 DB GB S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
XB2 DB GB S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
XB3 DB GB S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
XB4 DB GB S VDD sky130_fd_pr__pfet_01v8 w=0.4225 l=0.15
.ends
