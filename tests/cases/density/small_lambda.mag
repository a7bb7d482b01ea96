magic
tech sky130A
timestamp 0
<< properties >>
string FIXED_BBOX 0 0 46 272
<< end >>
