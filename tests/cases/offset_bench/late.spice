.subckt strongarm INP INN EVAL PD OUT VDD VSS
* the X nodes start to fall 4.5 ns after EVAL rises and cross 10 % of VDD before the read at 4.8 ns
btrip trip vss v = 7m - 19m * u((v(inp, vss) + v(inn, vss)) / 2 - 0.625)
bdecide decide vss v = u(v(inp, inn) - v(trip, vss))
rlate eval late 1.954k
clate late vss 1p
* The delay line empties while EVAL is low.
bevaln evaln vss v = v(vdd, vss) - v(eval, vss)
sempty late vss evaln vss empty
.model empty sw vt=0.5 vh=0.1 ron=100 roff=1e15
blate started vss v = u(v(late, vss) - 0.9)
bxn xn_drive vss v = v(vdd, vss) * (1 - v(started, vss) * v(decide, vss))
bxp xp_drive vss v = v(vdd, vss) * (1 - v(started, vss) * (1 - v(decide, vss)))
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
