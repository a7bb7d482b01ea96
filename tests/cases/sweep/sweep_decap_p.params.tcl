# Written by scripts/sweep_cases.tcl from its table of sets
dict create device pfet_01v8 w 1.0 l 1.0 units 2 fingers 4 dummies 1 ring n
