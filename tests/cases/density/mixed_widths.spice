.subckt mixed_widths D G S VSS
XA1 D G S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA2 D G S VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
.ends
