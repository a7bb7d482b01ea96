magic
tech sky130A
magscale 1 2
timestamp 0
use unit_nfet  r1_1_unit1
timestamp 0
transform 1 0 0 0 1 0
box 63 39 305 231
use unit_nfet  r1_2_unit0
timestamp 0
transform 1 0 368 0 1 0
box 63 39 305 231
use unit_nfet  r1_3_unit1
timestamp 0
transform 1 0 733 0 1 0
box 63 39 305 231
<< properties >>
string stenmag_primitive diffpair
string stenmag_matched 0 1
<< end >>
