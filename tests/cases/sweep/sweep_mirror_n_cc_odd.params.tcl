# Written by scripts/sweep_cases.tcl from its table of sets
dict create device nfet_01v8 w 0.5 l 0.5 units {1 3} fingers 2 pattern cc dummies 1 ring p
