magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 -50 130 186
<< nsubdiff >>
rect 0 0 92 136
<< nsubdiffcont >>
rect 29 17 63 51
rect 29 85 63 119
<< locali >>
rect 0 0 92 136
<< viali >>
rect 29 51 63 85
<< metal1 >>
rect 17 45 75 91
<< properties >>
string FIXED_BBOX 0 0 92 136
<< end >>
