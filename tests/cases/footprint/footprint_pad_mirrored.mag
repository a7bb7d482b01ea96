magic
tech sky130A
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -14 200 14
rect 0 86 200 114
rect 50 114 70 124
rect 50 76 70 86
<< properties >>
string FIXED_BBOX 0 0 200 100
<< end >>
