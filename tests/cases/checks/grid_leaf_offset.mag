magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 30 17 64 51
<< properties >>
string FIXED_BBOX 1 0 93 68
<< end >>
