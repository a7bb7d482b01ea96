magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect 0 0 92 68
<< locali >>
rect 0 0 92 68
<< properties >>
string FIXED_BBOX 0 0 92 68
<< end >>
