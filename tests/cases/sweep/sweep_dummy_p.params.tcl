# Written by scripts/sweep_cases.tcl from its table of sets
dict create device pfet_01v8 w 1.0 l 0.5 units 3 ring none
