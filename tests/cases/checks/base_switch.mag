magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 442 644 986
<< locali >>
rect 443 884 477 935
rect 167 833 201 884
rect 259 833 293 884
rect 351 833 385 884
rect 167 544 201 595
rect 443 544 477 595
rect 535 544 569 595
rect 259 493 293 544
rect 259 340 293 459
rect 351 340 385 544
rect 167 289 201 340
rect 443 289 477 340
rect 535 289 569 340
rect 167 0 201 51
rect 259 0 293 51
rect 351 0 385 51
rect 443 0 477 51
<< viali >>
rect 443 935 477 969
rect 167 799 201 833
rect 259 799 293 833
rect 351 799 385 833
rect 75 595 109 629
rect 167 595 201 629
rect 443 595 477 629
rect 535 595 569 629
rect 259 459 293 493
rect 167 255 201 289
rect 443 255 477 289
rect 535 255 569 289
rect 75 51 109 85
rect 167 51 201 85
rect 259 51 293 85
rect 351 51 385 85
rect 443 51 477 85
<< metal1 >>
rect 428 926 434 978
rect 486 926 492 978
rect 152 790 158 842
rect 210 830 216 842
rect 247 833 305 839
rect 247 830 259 833
rect 210 802 259 830
rect 210 790 216 802
rect 247 799 259 802
rect 293 799 305 833
rect 247 793 305 799
rect 339 833 397 839
rect 339 799 351 833
rect 385 830 397 833
rect 520 830 526 842
rect 385 802 526 830
rect 385 799 397 802
rect 339 793 397 799
rect 520 790 526 802
rect 578 790 584 842
rect 63 629 121 635
rect 63 595 75 629
rect 109 626 121 629
rect 152 626 158 638
rect 109 598 158 626
rect 109 595 121 598
rect 63 589 121 595
rect 152 586 158 598
rect 210 626 216 638
rect 431 629 489 635
rect 431 626 443 629
rect 210 598 443 626
rect 210 586 216 598
rect 431 595 443 598
rect 477 626 489 629
rect 523 629 581 635
rect 523 626 535 629
rect 477 598 535 626
rect 477 595 489 598
rect 431 589 489 595
rect 523 595 535 598
rect 569 595 581 629
rect 523 589 581 595
rect 244 450 250 502
rect 302 450 308 502
rect 60 246 66 298
rect 118 286 124 298
rect 155 289 213 295
rect 155 286 167 289
rect 118 258 167 286
rect 118 246 124 258
rect 155 255 167 258
rect 201 286 213 289
rect 431 289 489 295
rect 431 286 443 289
rect 201 258 443 286
rect 201 255 213 258
rect 155 249 213 255
rect 431 255 443 258
rect 477 286 489 289
rect 523 289 581 295
rect 523 286 535 289
rect 477 258 535 286
rect 477 255 489 258
rect 431 249 489 255
rect 523 255 535 258
rect 569 255 581 289
rect 523 249 581 255
rect 60 42 66 94
rect 118 82 124 94
rect 155 85 213 91
rect 155 82 167 85
rect 118 54 167 82
rect 118 42 124 54
rect 155 51 167 54
rect 201 82 213 85
rect 247 85 305 91
rect 247 82 259 85
rect 201 54 259 82
rect 201 51 213 54
rect 155 45 213 51
rect 247 51 259 54
rect 293 51 305 85
rect 247 45 305 51
rect 336 42 342 94
rect 394 42 400 94
rect 428 42 434 94
rect 486 42 492 94
<< via1 >>
rect 434 969 486 978
rect 434 935 443 969
rect 443 935 477 969
rect 477 935 486 969
rect 434 926 486 935
rect 158 833 210 842
rect 158 799 167 833
rect 167 799 201 833
rect 201 799 210 833
rect 158 790 210 799
rect 526 790 578 842
rect 158 629 210 638
rect 158 595 167 629
rect 167 595 201 629
rect 201 595 210 629
rect 158 586 210 595
rect 250 493 302 502
rect 250 459 259 493
rect 259 459 293 493
rect 293 459 302 493
rect 250 450 302 459
rect 66 246 118 298
rect 66 85 118 94
rect 66 51 75 85
rect 75 51 109 85
rect 109 51 118 85
rect 66 42 118 51
rect 342 85 394 94
rect 342 51 351 85
rect 351 51 385 85
rect 385 51 394 85
rect 342 42 394 51
rect 434 85 486 94
rect 434 51 443 85
rect 443 51 477 85
rect 477 51 486 85
rect 434 42 486 51
<< metal2 >>
rect 78 304 106 1020
rect 170 848 198 1020
rect 158 842 210 848
rect 158 784 210 790
rect 170 644 198 784
rect 158 638 210 644
rect 158 580 210 586
rect 262 508 290 1020
rect 250 502 302 508
rect 250 444 302 450
rect 66 298 118 304
rect 66 240 118 246
rect 78 100 106 240
rect 354 100 382 1020
rect 446 984 474 1020
rect 434 978 486 984
rect 434 920 486 926
rect 446 100 474 920
rect 538 848 566 1020
rect 526 842 578 848
rect 526 784 578 790
rect 66 94 118 100
rect 66 36 118 42
rect 342 94 394 100
rect 342 36 394 42
rect 434 94 486 100
rect 434 36 486 42
use tap_p_step  r1_1_tap
timestamp 0
transform 1 0 0 0 1 0
box 40 41 109 167
use switch_n  r1_3_dummy
timestamp 1798187662
transform 1 0 184 0 -1 340
box -33 0 121 340
use switch_n  r1_4_switch
timestamp 1798187662
transform 1 0 276 0 1 0
box -33 0 121 340
use switch_n  r1_5_switch
timestamp 1798187662
transform 1 0 368 0 -1 340
box -33 0 121 340
use switch_n  r1_6_dummy
timestamp 1798187662
transform 1 0 460 0 1 0
box -33 0 121 340
use tap_n_step  r2_1_tap
timestamp 0
transform 1 0 0 0 1 544
box 0 0 109 272
use switch_p  r2_3_dummy
timestamp 1798187662
transform 1 0 184 0 1 544
box -65 0 157 340
use switch_p  r2_4_switch
timestamp 1798187662
transform 1 0 276 0 -1 884
box -65 0 157 340
use switch_p  r2_5_switch
timestamp 1798187662
transform 1 0 368 0 1 544
box -65 0 157 340
use switch_p  r2_6_dummy
timestamp 1798187662
transform 1 0 460 0 -1 884
box -65 0 157 340
<< labels >>
rlabel metal2 262 992 290 1020 0 IN
port 1 nsew signal input
rlabel metal2 446 992 474 1020 0 OUT
port 2 nsew signal bidirectional
rlabel metal2 354 992 382 1020 0 EN
port 3 nsew signal input
rlabel metal2 538 992 566 1020 0 ENB
port 4 nsew signal input
rlabel metal2 170 992 198 1020 0 VDD
port 5 nsew power bidirectional
rlabel metal2 78 992 106 1020 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 644 1020
string stenmag_primitive switch
string stenmag_ring none
<< end >>
