dict create device nfet_01v8 w 0.5 l 0.5 units 4 ring none
