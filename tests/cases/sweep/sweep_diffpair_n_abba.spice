* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_diffpair_n_abba DA DB GA GB S VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
