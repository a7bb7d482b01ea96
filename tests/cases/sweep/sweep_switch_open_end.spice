* The n row ends on XN2, a device, where the params ask for one off dummy finger.
.subckt sweep_switch_open_end IN OUT EN ENB VDD VSS
XND1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 OUT EN X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP1 X IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 OUT ENB X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPD2 OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
