magic
tech sky130A
magscale 1 2
timestamp 0
<< ndiff >>
rect 63 65 123
<< end >>
