magic
tech sky130A
magscale 1 2
timestamp 0
<< metal4 >>
rect 338 400 951 460
<< end >>
