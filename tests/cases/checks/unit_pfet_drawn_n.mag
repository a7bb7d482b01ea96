magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 63 65 123 149
rect 153 65 215 149
rect 245 65 305 149
<< nmos >>
rect 123 65 153 149
rect 215 65 245 149
<< ndiffc >>
rect 75 77 109 137
rect 167 77 201 137
rect 259 77 293 137
<< poly >>
rect 123 39 153 65
rect 215 39 245 65
rect 123 149 153 187
rect 215 149 245 187
rect 123 187 167 221
rect 201 187 245 221
rect 153 177 215 187
rect 123 221 245 231
<< polycont >>
rect 167 187 201 221
<< locali >>
rect 75 61 109 153
rect 167 61 201 153
rect 259 61 293 153
rect 151 187 217 221
<< labels >>
rlabel locali 92 68 92 68 0 S
rlabel locali 276 68 276 68 0 S
rlabel locali 184 68 184 68 0 D
rlabel locali 184 204 184 204 0 G
<< properties >>
string stenmag_base 0.42 0.15
string stenmag_gate 138 230
string stenmag_source 116 252
string stenmag_drain 160 208
string stenmag_width 107
string stenmag_contact 163
string FIXED_BBOX 0 0 368 272
<< end >>
