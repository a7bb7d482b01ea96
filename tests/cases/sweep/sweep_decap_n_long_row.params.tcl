# Written by scripts/sweep_cases.tcl from its table of sets
dict create device nfet_01v8 w 2.5 l 2.5 units 2 fingers 2 dummies 1 ring none
