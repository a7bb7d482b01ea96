# Written by scripts/sweep_cases.tcl from its table of sets
dict create device nfet_01v8 w 0.425 l 0.15 units 2 fingers 2 pattern ABAB dummies 1 ring p
