magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 184 272
<< nsubdiff >>
rect 40 41 74 167
<< nsubdiffcont >>
rect 40 65 74 143
<< locali >>
rect 40 87 74 159
rect 40 49 109 87
<< labels >>
rlabel locali 92 68 92 68 0 B
<< properties >>
string FIXED_BBOX 0 0 92 272
<< end >>
