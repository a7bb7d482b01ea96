magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 29 17 63 51
<< properties >>
string FIXED_BBOX 0 0 93 68
<< end >>
