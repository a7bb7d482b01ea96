dict create device nfet_01v8 w 1.0 l 1.0 units 4 fingers 2 dummies 1 ring none
