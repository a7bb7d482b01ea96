dict create device nfet_01v8 w 1.0 l 0.5 units 2 fingers 2 pattern cc dummies 1 ring p
