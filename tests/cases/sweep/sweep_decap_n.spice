* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_decap_n VDD VSS
XC1 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XC2 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XC3 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XC4 VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
.ends
