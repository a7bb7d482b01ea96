magic
tech sky130A
magscale 1 2
timestamp 0
<< metal9 >>
rect 0 326 920 354
<< end >>
