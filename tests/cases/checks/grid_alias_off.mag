magic
tech sky130A
magscale 1 2
timestamp 0
<< m1 >>
rect 0 327 920 355
<< end >>
