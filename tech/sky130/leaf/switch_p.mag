magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -65 86 157 254
<< pdiff >>
rect -29 128 31 212
rect 61 128 121 212
<< pmos >>
rect 31 128 61 212
<< pdiffc >>
rect -17 140 17 200
rect 75 140 109 200
<< poly >>
rect 31 102 61 128
rect 31 212 61 280
rect -33 280 61 290
rect -33 290 -17 324
rect 17 290 61 324
rect -33 324 61 334
<< polycont >>
rect -17 290 17 324
<< locali >>
rect -17 0 17 216
rect 75 124 109 340
rect -17 250 17 340
<< labels >>
rlabel locali 0 0 0 0 0 S
rlabel locali 92 340 92 340 0 D
rlabel locali 0 340 0 340 0 G
<< properties >>
string stenmag_base 0.42 0.15
string stenmag_width 170
string stenmag_contact 94 246
string stenmag_inset 1
string FIXED_BBOX 0 0 92 340
<< end >>
