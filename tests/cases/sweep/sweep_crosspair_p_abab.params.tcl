# Written by scripts/sweep_cases.tcl from its table of sets
dict create device pfet_01v8 w 2.0 l 0.15 units 2 fingers 2 pattern ABAB dummies 1 ring n
