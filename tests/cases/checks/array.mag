magic
tech sky130A
magscale 1 2
timestamp 0
use ring_p  ring_1
array 0 3 92 0 0 68
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 68
<< properties >>
string stenmag_primitive dummy
string stenmag_ring p
<< end >>
