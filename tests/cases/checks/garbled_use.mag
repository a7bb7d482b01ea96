magic
tech sky130A
magscale 1 2
timestamp 0
use tap_p  r1_1_tap
timestamp 0
transform 1 0 0 0 1
box 69 41 115 167
<< properties >>
string stenmag_primitive diffpair
string stenmag_matched 0 1
string stenmag_ring none
<< end >>
