magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 260 0 294 340
<< end >>
