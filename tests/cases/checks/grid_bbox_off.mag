magic
tech sky130A
magscale 1 2
timestamp 0
use grid_leaf_wide  r1_1_tap
timestamp 0
transform 1 0 92 0 1 68
box 29 17 63 51
<< end >>
