magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 432 99 488 173
<< metal3 >>
rect 132 156 788 812
rect 427 103 493 156
<< via2 >>
rect 432 108 488 164
<< mimcap >>
rect 160 184 760 784
<< mimcapcontact >>
rect 354 436 566 532
<< metal4 >>
rect 338 420 582 548
<< labels >>
rlabel metal2 460 136 460 136 0 B
rlabel metal4 368 484 368 484 0 T
<< properties >>
string FIXED_BBOX 0 0 920 1020
<< end >>
