.subckt latch6t WWL WBL WBLB W WB VDD VSS
XNA1 WBL WWL W VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XND1 W WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 WB W VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA2 WB WWL WBLB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
XPU1 W WB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPU2 WB W VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt cim_drive IN EN W WB TH THB BP BPR VDD VSS
XND1 IN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNTP BP W IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNTZ BP WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNRZ BPR THB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNRP BPR TH EN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 EN VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD1 IN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTP BP WB IN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTZ BP W VSS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPRZ BPR TH VSS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPRP BPR THB EN VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPD2 EN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

.subckt cim_row WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS
Xlatch WWL WBL WBLB W WB VDD VSS latch6t
Xdrive IN EN W WB TH THB BP BPR VDD VSS cim_drive
.ends
