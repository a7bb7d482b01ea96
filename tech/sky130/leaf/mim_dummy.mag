magic
tech sky130A
magscale 1 2
timestamp 0
<< metal3 >>
rect 132 156 788 812
rect 333 103 409 156
<< via3 >>
rect 339 104 403 168
<< mimcap >>
rect 160 184 760 784
<< mimcapcontact >>
rect 354 436 566 532
<< metal4 >>
rect 338 420 582 548
rect 338 103 404 420
<< labels >>
rlabel metal4 368 484 368 484 0 T
<< properties >>
string FIXED_BBOX 0 0 920 1020
<< end >>
