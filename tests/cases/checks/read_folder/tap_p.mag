magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 75 41 109 167
<< psubdiffcont >>
rect 75 65 109 143
<< locali >>
rect 75 49 109 159
<< viali >>
rect 75 87 109 121
<< metal1 >>
rect 69 55 115 153
<< labels >>
rlabel locali 92 68 92 68 0 B
<< properties >>
string FIXED_BBOX 0 0 185 272
<< end >>
