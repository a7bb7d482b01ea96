.subckt decap VDD VSS
XC1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
.ends
