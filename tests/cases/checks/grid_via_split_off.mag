magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 259 200 293 323
<< viali >>
rect 259 323 293 357
<< metal1 >>
rect 612 354 618 366
rect 670 354 676 366
rect 247 357 305 363
rect 247 354 259 357
rect 293 354 305 357
rect 0 326 259 354
rect 293 326 618 354
rect 670 326 920 354
rect 247 323 259 326
rect 293 323 305 326
rect 247 317 305 323
rect 612 314 618 326
rect 670 314 676 326
<< via1 >>
rect 619 357 671 366
rect 619 323 628 357
rect 628 323 662 357
rect 662 323 671 357
rect 619 314 671 323
<< metal2 >>
rect 618 366 670 372
rect 630 372 658 600
rect 618 308 670 314
<< labels >>
rlabel metal2 630 572 658 600 0 OUT
port 1 nsew signal output
use tap_p  r1_1_tap
timestamp 0
transform 1 0 0 0 1 0
box 69 41 115 167
use unit_nfet  r1_2_unit0
timestamp 0
transform 1 0 184 0 1 0
box 63 39 305 231
use unit_nfet  r1_3_unit1
timestamp 0
transform -1 0 920 0 1 0
box 63 39 305 231
<< properties >>
string FIXED_BBOX 0 0 920 612
<< end >>
