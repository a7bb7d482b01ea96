magic
tech sky130A
magscale 1 2
timestamp 0
<< viali >>
rect 29 119 63 153
rect 305 119 339 153
rect 167 119 201 153
<< metal1 >>
rect 0 122 368 150
rect 17 113 75 159
rect 293 113 351 159
rect 155 113 213 159
<< labels >>
rlabel metal1 340 122 368 150 0 VSS
port 1 nsew ground bidirectional
use tap_p  r1_1_tap
timestamp 0
transform 1 0 92 0 1 68
box 69 41 115 167
use ring_p_corner  ring_1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 92 68
use ring_p_corner  ring_2
timestamp 0
transform 1 0 276 0 1 0
box 0 0 92 68
use ring_p_corner  ring_3
timestamp 0
transform 1 0 0 0 1 340
box 0 0 92 68
use ring_p_corner  ring_4
timestamp 0
transform 1 0 276 0 1 340
box 0 0 92 68
use ring_p  ring_5
timestamp 0
transform 1 0 92 0 1 0
box 0 0 92 68
use ring_p  ring_6
timestamp 0
transform 1 0 92 0 1 340
box 0 0 92 68
use ring_p  ring_7
timestamp 0
transform 1 0 184 0 1 0
box 0 0 92 68
use ring_p  ring_8
timestamp 0
transform 1 0 184 0 1 340
box 0 0 92 68
use ring_p  ring_9
timestamp 0
transform 1 0 0 0 1 68
box 0 0 92 68
use ring_p  ring_10
timestamp 0
transform 1 0 276 0 1 68
box 0 0 92 68
use ring_p  ring_11
timestamp 0
transform 1 0 0 0 1 136
box 0 0 92 68
use ring_p  ring_13
timestamp 0
transform 1 0 0 0 1 204
box 0 0 92 68
use ring_p  ring_14
timestamp 0
transform 1 0 276 0 1 204
box 0 0 92 68
use ring_p  ring_15
timestamp 0
transform 1 0 0 0 1 272
box 0 0 92 68
use ring_p  ring_16
timestamp 0
transform 1 0 276 0 1 272
box 0 0 92 68
<< properties >>
string FIXED_BBOX 0 0 368 408
string stenmag_ring p
<< end >>
