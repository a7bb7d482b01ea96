.subckt strongarm INP INN EVAL PD OUT VDD VSS
* neither X node ever falls, so OUT keeps the state of the operating point
rxn vdd xn 1k
rxp vdd xp 1k
bout out_drive vss v = v(vdd, vss) * (1 - u(v(xn, vss) - 0.5) * u(v(outb, vss) - 0.5))
boutb outb_drive vss v = v(vdd, vss) * (1 - u(v(xp, vss) - 0.5) * u(v(out, vss) - 0.5))
rout out_drive out 1k
cout out vss 20f
routb outb_drive outb 1k
coutb outb vss 20f
.ends
.nodeset v(out)=1 v(xdut.outb)=0
