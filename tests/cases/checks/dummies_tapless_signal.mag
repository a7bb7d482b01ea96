magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 167 96 201 130
rect 351 96 385 130
rect 167 640 201 674
rect 351 640 385 674
<< metal1 >>
rect 69 90 207 136
rect 345 90 460 136
rect 69 634 391 680
use tap_p  body_p
timestamp 0
transform 1 0 0 0 1 0
box 69 41 115 167
use tap_n  body_n
timestamp 0
transform 1 0 0 0 1 612
box 0 0 184 272
use dummies_tapless  row
timestamp 0
transform 1 0 184 0 1 68
box -65 0 341 884
<< labels >>
rlabel metal1 69 113 69 113 0 VSS
port 1 nsew ground bidirectional
rlabel metal1 69 657 69 657 0 VDD
port 2 nsew power bidirectional
rlabel metal1 460 113 460 113 0 IN
port 3 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 460 952
string stenmag_block dummies_tapless_signal
string stenmag_ring none
<< end >>
