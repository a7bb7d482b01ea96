magic
tech sky130A
magscale 1 2
timestamp 0
use tap_p  r1_1_tap
timestamp 0
transform 1 0 0 0 1 68
box 69 41 115 167
use dummy_nfet  r1_2_dummy
timestamp 0
transform 1 0 184 0 1 68
box 63 27 305 231
use unit_nfet  r1_3_unit0
timestamp 0
transform 1 0 552 0 1 68
box 63 39 305 231
use dummy_nfet  r1_4_dummy
timestamp 0
transform 1 0 920 0 1 68
box 63 27 305 231
use tap_p  r1_5_tap
timestamp 0
transform 1 0 1288 0 1 68
box 69 41 115 167
use tap_p  r2_1_tap
timestamp 0
transform 1 0 0 0 1 408
box 69 41 115 167
use dummy_nfet  r2_2_dummy
timestamp 0
transform 1 0 184 0 1 408
box 63 27 305 231
use unit_nfet  r2_3_unit1
timestamp 0
transform 1 0 552 0 1 408
box 63 39 305 231
use unit_nfet  r2_4_unit0
timestamp 0
transform 1 0 920 0 1 408
box 63 39 305 231
use tap_p  r2_5_tap
timestamp 0
transform 1 0 1288 0 1 408
box 69 41 115 167
<< end >>
