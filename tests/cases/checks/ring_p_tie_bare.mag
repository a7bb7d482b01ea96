magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 92 136
<< locali >>
rect 0 0 92 136
<< viali >>
rect 29 51 63 85
<< metal1 >>
rect 17 45 75 91
<< properties >>
string FIXED_BBOX 0 0 92 136
<< end >>
