magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 248 99 304 173
<< metal3 >>
rect 132 156 788 812
rect 243 103 309 156
<< via2 >>
rect 248 108 304 164
<< mimcap >>
rect 160 184 760 784
<< mimcapcontact >>
rect 354 436 566 532
<< metal4 >>
rect 338 420 582 548
<< labels >>
rlabel metal2 276 136 276 136 0 B
rlabel metal4 368 484 368 484 0 T
<< properties >>
string FIXED_BBOX 0 0 920 1020
<< end >>
