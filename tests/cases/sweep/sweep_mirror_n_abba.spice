* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_mirror_n_abba REF OUT VSS
XA1 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XA2 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XB1 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XB2 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XB3 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
XB4 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1.0
.ends
