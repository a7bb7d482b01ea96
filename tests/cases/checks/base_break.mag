magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 535 340 569 391
rect 167 289 201 340
rect 259 289 293 340
rect 627 289 661 340
rect 719 289 753 340
rect 167 0 201 51
rect 259 0 293 51
rect 351 0 385 51
rect 535 0 569 51
rect 627 0 661 51
<< viali >>
rect 535 391 569 425
rect 167 255 201 289
rect 259 255 293 289
rect 627 255 661 289
rect 719 255 753 289
rect 75 51 109 85
rect 167 51 201 85
rect 259 51 293 85
rect 351 51 385 85
rect 535 51 569 85
rect 627 51 661 85
<< metal1 >>
rect 428 382 434 434
rect 486 422 492 434
rect 523 425 581 431
rect 523 422 535 425
rect 486 394 535 422
rect 486 382 492 394
rect 523 391 535 394
rect 569 391 581 425
rect 523 385 581 391
rect 152 246 158 298
rect 210 286 216 298
rect 247 289 305 295
rect 247 286 259 289
rect 210 258 259 286
rect 210 246 216 258
rect 247 255 259 258
rect 293 286 305 289
rect 615 289 673 295
rect 615 286 627 289
rect 293 258 627 286
rect 293 255 305 258
rect 247 249 305 255
rect 615 255 627 258
rect 661 286 673 289
rect 707 289 765 295
rect 707 286 719 289
rect 661 258 719 286
rect 661 255 673 258
rect 615 249 673 255
rect 707 255 719 258
rect 753 255 765 289
rect 707 249 765 255
rect 63 85 121 91
rect 63 51 75 85
rect 109 82 121 85
rect 152 82 158 94
rect 109 54 158 82
rect 109 51 121 54
rect 63 45 121 51
rect 152 42 158 54
rect 210 42 216 94
rect 244 42 250 94
rect 302 42 308 94
rect 336 42 342 94
rect 394 42 400 94
rect 520 42 526 94
rect 578 42 584 94
rect 612 42 618 94
rect 670 42 676 94
<< via1 >>
rect 434 382 486 434
rect 158 289 210 298
rect 158 255 167 289
rect 167 255 201 289
rect 201 255 210 289
rect 158 246 210 255
rect 158 85 210 94
rect 158 51 167 85
rect 167 51 201 85
rect 201 51 210 85
rect 158 42 210 51
rect 250 85 302 94
rect 250 51 259 85
rect 259 51 293 85
rect 293 51 302 85
rect 250 42 302 51
rect 342 85 394 94
rect 342 51 351 85
rect 351 51 385 85
rect 385 51 394 85
rect 342 42 394 51
rect 526 85 578 94
rect 526 51 535 85
rect 535 51 569 85
rect 569 51 578 85
rect 526 42 578 51
rect 618 85 670 94
rect 618 51 627 85
rect 627 51 661 85
rect 661 51 670 85
rect 618 42 670 51
<< metal2 >>
rect 170 304 198 476
rect 158 298 210 304
rect 158 240 210 246
rect 170 100 198 240
rect 262 100 290 476
rect 354 100 382 476
rect 446 440 474 476
rect 434 434 486 440
rect 434 376 486 382
rect 538 100 566 476
rect 630 100 658 476
rect 158 94 210 100
rect 158 36 210 42
rect 250 94 302 100
rect 250 36 302 42
rect 342 94 394 100
rect 342 36 394 42
rect 526 94 578 100
rect 526 36 578 42
rect 618 94 670 100
rect 618 36 670 42
use tap_p_step  r1_1_tap
timestamp 0
transform 1 0 0 0 1 0
box 40 41 109 167
use switch_n  r1_3_dummy
timestamp 1798187681
transform 1 0 184 0 1 0
box -33 0 121 340
use switch_n  r1_4_switch
timestamp 1798187681
transform 1 0 276 0 -1 340
box -33 0 121 340
use switch_n  r1_6_switch
timestamp 1798187681
transform 1 0 552 0 -1 340
box -33 0 121 340
use switch_n  r1_7_dummy
timestamp 1798187681
transform 1 0 644 0 1 0
box -33 0 121 340
<< labels >>
rlabel metal2 262 448 290 476 0 IN
port 1 nsew signal input
rlabel metal2 630 448 658 476 0 OUT
port 2 nsew signal bidirectional
rlabel metal2 538 448 566 476 0 EN
port 3 nsew signal input
rlabel metal2 354 448 382 476 0 X
port 4 nsew signal bidirectional
rlabel metal2 446 448 474 476 0 Z
port 5 nsew signal bidirectional
rlabel metal2 170 448 198 476 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 828 476
string stenmag_primitive switch
string stenmag_ring none
<< end >>
