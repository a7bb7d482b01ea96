magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -92 0 276 272
<< pdiff >>
rect -29 56 77 140
rect 107 56 213 140
<< pmos >>
rect 77 56 107 140
<< pdiffc >>
rect -17 68 17 128
rect 167 68 201 128
<< poly >>
rect 77 30 107 56
rect 77 140 107 177
rect 59 177 125 187
rect 59 187 75 221
rect 109 187 125 221
rect 59 221 125 231
<< polycont >>
rect 75 187 109 221
<< locali >>
rect -17 52 17 144
rect 167 52 201 144
rect 59 187 125 221
<< labels >>
rlabel locali 0 68 0 68 0 S
rlabel locali 184 68 184 68 0 D
rlabel locali 92 204 92 204 0 G
<< properties >>
string stenmag_base 0.42 0.15
string stenmag_width 107
string stenmag_contact 163
string FIXED_BBOX 0 0 184 272
<< end >>
