* Three transmission-gate paths, IN0 and IN1 through two gates each and IN2 through three. Consecutive
* paths share no net, so each row of nine fingers breaks its diffusion twice.
.subckt sweep_switch_broken IN0 IN1 IN2 OUT0 OUT1 OUT2 EN0 EN1 EN2 ENB0 ENB1 ENB2 VDD VSS
XND1 IN0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 M0 EN0 IN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 OUT0 EN1 M0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 M1 EN0 IN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 OUT1 EN1 M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 M2 EN0 IN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 M3 EN1 M2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 OUT2 EN2 M3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XND2 OUT2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPD1 IN0 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP1 M0 ENB0 IN0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 OUT0 ENB1 M0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP3 M1 ENB0 IN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP4 OUT1 ENB1 M1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP5 M2 ENB0 IN2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP6 M3 ENB1 M2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP7 OUT2 ENB2 M3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPD2 OUT2 VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
