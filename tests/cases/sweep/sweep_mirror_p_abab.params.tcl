# Written by scripts/sweep_cases.tcl from its table of sets
dict create device pfet_01v8 w 1.5 l 0.15 units {2 4} fingers 2 pattern ABAB dummies 1 ring n
