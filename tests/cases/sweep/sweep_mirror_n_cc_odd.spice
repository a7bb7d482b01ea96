* Written by scripts/sweep_cases.tcl from its table of sets
.subckt sweep_mirror_n_cc_odd REF OUT VSS
XA1 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA2 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB1 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB2 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB3 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB4 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB5 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB6 OUT REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends
