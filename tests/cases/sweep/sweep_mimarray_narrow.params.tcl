# Written by scripts/sweep_cases.tcl from its table of sets
dict create device cap_mim_m3_1 w 2.5 l 2.5 groups {A 2 B 2} rows 2 columns 2 placement cc pads centre row_pitch 6.46 dummies 1 ring none
