.subckt sa_pair P Q INP INN S VSS
XA1 P INP S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XA2 P INP S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XA3 P INP S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XA4 P INP S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XB1 Q INN S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XB2 Q INN S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XB3 Q INN S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XB4 Q INN S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
.ends

.subckt sa_ncross XN XP P Q VSS
XA1 XN XP P VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XA2 XN XP P VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XA3 XN XP P VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XA4 XN XP P VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XB1 XP XN Q VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XB2 XP XN Q VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XB3 XP XN Q VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XB4 XP XN Q VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends

.subckt sa_pcross XN XP VDD
XA1 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XA2 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XA3 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XA4 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XB1 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XB2 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XB3 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XB4 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

.subckt sa_tail BIAS T VSS
XA1 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XA2 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
XB1 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
XB2 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
XB3 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
XB4 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
XB5 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
XB6 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
XB7 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
XB8 T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3.9 l=0.5
.ends

.subckt sa_switch S T EVAL P Q XN XP PD BIAS VDD VSS
XND1 S VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNE1 T EVAL S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNE2 S EVAL T VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNE3 T EVAL S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNE4 S EVAL T VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNE5 T EVAL S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XNE6 S EVAL T VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XND2 S VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPD1 VDD VDD P VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP1 P EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP2 Q EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP3 XN EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP4 XP EVAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR1 R1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR2 R2 PD R1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR3 R3 PD R2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR4 R4 PD R3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR5 R5 PD R4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPR6 BIAS PD R5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD2 BIAS VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt sa_latch XN XP OUT VDD VSS
XND1 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 OUT XN A VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 A OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 B OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 OUTB XP B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 OUTB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD1 VDD VDD OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP1 OUT XN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP2 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP3 OUTB XP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP4 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD2 OUTB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt strongarm INP INN EVAL PD OUT VDD VSS
xpair P Q INP INN S VSS sa_pair
xncross XN XP P Q VSS sa_ncross
xpcross XN XP VDD sa_pcross
xtail BIAS T VSS sa_tail
xswitch S T EVAL P Q XN XP PD BIAS VDD VSS sa_switch
xlatch XN XP OUT VDD VSS sa_latch
.ends
