.subckt dummy VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XD8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends
