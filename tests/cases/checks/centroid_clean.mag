magic
tech sky130A
magscale 1 2
timestamp 0
use unit_nfet  r1_1_unit0
timestamp 0
transform 1 0 0 0 1 0
box 63 39 305 231
use unit_nfet  r1_2_unit1
timestamp 0
transform 1 0 368 0 1 0
box 63 39 305 231
use unit_nfet  r1_3_unit1
timestamp 0
transform 1 0 736 0 1 0
box 63 39 305 231
use unit_nfet  r1_4_unit0
timestamp 0
transform 1 0 1104 0 1 0
box 63 39 305 231
<< properties >>
string stenmag_primitive diffpair
string stenmag_matched 0 1
<< end >>
