dict create device pfet_01v8 w 1.0 l 0.15 units 2 fingers 2 pattern ABBA dummies 1 ring n
