magic
tech sky130A
magscale 1 2
timestamp 0
use dummies_far_dummy  primitive_1
timestamp 0
transform 1 0 920 0 1 680
box 0 0 2760 884
<< properties >>
string FIXED_BBOX 0 0 4600 2380
string stenmag_block block_dummy_far
string stenmag_ring none
<< end >>
