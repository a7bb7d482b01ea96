.subckt en_driver EN LINE VDD VSS
XND1 ENB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL1 LINE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL2 VSS ENB LINE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL3 LINE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL4 VSS ENB LINE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL5 LINE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL6 VSS ENB LINE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL7 LINE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL8 VSS ENB LINE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL9 LINE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNL10 VSS ENB LINE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD1 ENB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPI1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL1 LINE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL2 VDD ENB LINE VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL3 LINE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL4 VDD ENB LINE VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL5 LINE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL6 VDD ENB LINE VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL7 LINE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL8 VDD ENB LINE VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL9 LINE ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPL10 VDD ENB LINE VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XPD2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
