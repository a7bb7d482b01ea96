# Written by scripts/sweep_cases.tcl from its table of sets
dict create device nfet_01v8 w 2.5 l 1.0 units {1 2} fingers 2 pattern ABBA dummies 1 ring p
