magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 920 680
string stenmag_block block_empty
string stenmag_ring none
<< end >>
