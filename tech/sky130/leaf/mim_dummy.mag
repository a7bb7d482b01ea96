magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 132 156 788 812
rect 330 103 406 156
<< via3 >>
rect 336 104 400 168
<< mimcap >>
rect 160 184 760 784
<< mimcapcontact >>
rect 196 220 724 748
<< metal4 >>
rect 176 200 744 768
rect 335 103 401 200
<< labels >>
rlabel metal4 368 484 368 484 0 T
<< properties >>
string FIXED_BBOX 0 0 920 1020
<< end >>
