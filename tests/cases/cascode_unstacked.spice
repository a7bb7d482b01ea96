.subckt cascode D G1 G2 S VSS
XA1 D G1 S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA2 D G1 S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB1 D G2 S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB2 D G2 S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends
