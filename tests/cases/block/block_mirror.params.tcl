dict create device nfet_01v8 w 0.5 l 0.5 units {1 2} fingers 2 pattern ABBA dummies 1 ring none
