.subckt strongarm INP INN EVAL PD OUT VDD VSS
* both X nodes fall for about 0.9 ns after EVAL rises, then the losing one returns to VDD
btrip trip vss v = 7m - 19m * u((v(inp, vss) + v(inn, vss)) / 2 - 0.625)
bdecide decide vss v = u(v(inp, inn) - v(trip, vss))
rlate eval late 1k
clate late vss 1p
bearly early vss v = u(v(eval, vss) - 0.5) * u(0.6 - v(late, vss))
bxn xn_drive vss v = v(vdd, vss) * (1 - u(v(eval, vss) - 0.5) * max(v(decide, vss), v(early, vss)))
bxp xp_drive vss v = v(vdd, vss) * (1 - u(v(eval, vss) - 0.5) * max(1 - v(decide, vss), v(early, vss)))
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
