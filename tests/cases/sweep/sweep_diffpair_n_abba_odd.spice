* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_diffpair_n_abba_odd DA DB GA GB S VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA3 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA5 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA6 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB3 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB4 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB5 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB6 DB GB S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends
