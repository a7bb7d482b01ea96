magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 368 272
<< pdiff >>
rect 63 56 123 140
rect 153 56 215 140
rect 245 56 305 140
<< pmos >>
rect 123 56 153 140
rect 215 56 245 140
<< pdiffc >>
rect 75 68 109 128
rect 167 68 201 128
rect 259 68 293 128
<< poly >>
rect 123 30 153 56
rect 215 30 245 56
rect 123 140 153 187
rect 215 140 245 187
rect 123 187 167 221
rect 201 187 245 221
rect 153 177 215 187
rect 123 221 245 231
<< polycont >>
rect 167 187 201 221
<< locali >>
rect 75 52 109 144
rect 167 52 201 144
rect 259 52 293 144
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
