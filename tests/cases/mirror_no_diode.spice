.subckt mirror REF OUT VSS
XA1 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
XA2 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
XB1 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
XB2 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
.ends
