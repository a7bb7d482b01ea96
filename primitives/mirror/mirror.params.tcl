dict create device nfet_01v8 w 0.5 l 1.0 units {1 4} fingers 2 pattern ABBA dummies 1 ring p
