.subckt mirror REF OUT VSS
XA1 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
XA2 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.0
XB1 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB2 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB3 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB4 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB5 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB6 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB7 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
XB8 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=1.0
.ends
