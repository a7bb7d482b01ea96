* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_dummy_n VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
