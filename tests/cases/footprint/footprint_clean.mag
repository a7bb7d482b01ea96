magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -14 200 14
rect 0 86 200 114
<< properties >>
string FIXED_BBOX 0 0 200 100
<< end >>
