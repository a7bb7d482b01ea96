# Written by scripts/sweep_cases.tcl from its table of sets
dict create device pfet_01v8 w 0.5 l 0.5 units 2 fingers 2 pattern ABBA dummies 1 ring n spacing 0.46
