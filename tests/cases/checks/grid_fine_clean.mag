magic
tech sky130A
magscale 1 4
timestamp 0
<< metal1 >>
rect 0 652 1840 708
<< end >>
