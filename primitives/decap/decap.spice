.subckt decap VDD VSS
XC1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC5 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC6 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC7 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XC8 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
.ends
