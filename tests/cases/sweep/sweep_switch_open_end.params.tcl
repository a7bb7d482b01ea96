dict create wn 0.42 wp 0.84 l 0.15 dummies 1 ring none
