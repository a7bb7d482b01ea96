* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_diffpair_p_cc DA DB GA GB S VDD
XA1 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XA2 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XA3 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XA4 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XA5 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XA6 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XA7 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XA8 DA GA S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB1 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB2 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB3 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB4 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB5 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB6 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB7 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XB8 DB GB S VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
.ends
