.subckt crosspair A B S VSS
XA1 A A S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XA2 A A S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB1 B A S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB2 B A S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
