.subckt diffpair DA DB GA GB S VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
this line is no SPICE
.ends
