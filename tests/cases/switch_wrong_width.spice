.subckt switch A B EN VSS
XN1 A EN B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
