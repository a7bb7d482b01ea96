# Written by scripts/sweep_cases.tcl from its table of sets
dict create device pfet_01v8 w 0.42 l 2.0 units 2 fingers 2 pattern ABBA dummies 1 ring n
