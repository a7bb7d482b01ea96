magic
tech sky130A
magscale 1 2
timestamp 0
use grid_leaf_offset  r1_1_tap
timestamp 0
transform 1 0 92 0 1 68
box 30 17 64 51
<< end >>
