magic
tech sky130A
magscale 1 2
timestamp 0
use switch_n  r1_1_dummy
timestamp 0
transform 1 0 0 0 -1 340
box -33 0 121 340
use switch_n  r1_2_switch
timestamp 0
transform 1 0 92 0 1 0
box -33 0 121 340
use switch_n  r1_3_dummy
timestamp 0
transform 1 0 184 0 -1 340
box -33 0 121 340
use switch_p  r2_1_dummy
timestamp 0
transform 1 0 0 0 -1 884
box -65 0 157 340
use switch_p  r2_2_switch
timestamp 0
transform 1 0 92 0 1 544
box -65 0 157 340
use switch_p  r2_3_dummy
timestamp 0
transform 1 0 184 0 -1 884
box -65 0 157 340
<< properties >>
string FIXED_BBOX 0 0 276 884
string stenmag_primitive switch
string stenmag_ring none
<< end >>
