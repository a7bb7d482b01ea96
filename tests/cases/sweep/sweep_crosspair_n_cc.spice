* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_crosspair_n_cc A B S VSS
XA1 A B S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA2 A B S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA3 A B S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XA4 A B S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB1 B A S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB2 B A S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB3 B A S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XB4 B A S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
