.subckt strongarm INP INN EVAL PD OUT VDD VSS
* trip point 6.7 mV at m = 2 and 12 mV at m = 3, 1.5 mV higher after a decision of 1 and lower after 0
* OUT as it stood when EVAL rose, held through the evaluation
bevaln evaln vss v = v(vdd, vss) - v(eval, vss)
bcopy copy vss v = v(out, vss)
shold copy last evaln vss track
.model track sw vt=0.5 vh=0.1 ron=100 roff=1e15
clast last vss 100f
btrip trip vss v = 6.7m + 5.3m * u((v(inp, vss) + v(inn, vss)) / 2 - 0.625) + 1.5m * (2 * u(v(last, vss) - 0.5) - 1)
bdecide decide vss v = u(v(inp, inn) - v(trip, vss))
bxn xn_drive vss v = v(vdd, vss) * (1 - u(v(eval, vss) - 0.5) * v(decide, vss))
bxp xp_drive vss v = v(vdd, vss) * (1 - u(v(eval, vss) - 0.5) * (1 - v(decide, vss)))
rxn xn_drive xn 1k
cxn xn vss 100f
rxp xp_drive xp 1k
cxp xp vss 100f
* SR latch of two NAND gates
bout out_drive vss v = v(vdd, vss) * (1 - u(v(xn, vss) - 0.5) * u(v(outb, vss) - 0.5))
boutb outb_drive vss v = v(vdd, vss) * (1 - u(v(xp, vss) - 0.5) * u(v(out, vss) - 0.5))
rout out_drive out 1k
cout out vss 20f
routb outb_drive outb 1k
coutb outb vss 20f
.ends
.nodeset v(out)=1 v(xdut.outb)=0
