.subckt rowdrive IN EN W WB TH THB BP BPR VDD VSS
XND1 INB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNTP BP W INB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNTZ BP WB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNRZ BPR THB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNRP BPR TH ENB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNEB ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNIB INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 INB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD1 INB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTP BP WB INB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPTZ BP W VSS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPRZ BPR TH VSS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPRP BPR THB ENB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPEB ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPIB INB IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPD2 INB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
