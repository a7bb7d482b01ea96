magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect -29 65 77 149
rect 107 65 213 149
<< nmos >>
rect 77 65 107 149
<< ndiffc >>
rect -17 77 17 137
rect 167 77 201 137
<< poly >>
rect 77 39 107 65
rect 77 149 107 177
rect 59 177 125 187
rect 59 187 75 221
rect 109 187 125 221
rect 59 221 125 231
<< polycont >>
rect 75 187 109 221
<< locali >>
rect -17 61 17 153
rect 167 61 201 153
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
