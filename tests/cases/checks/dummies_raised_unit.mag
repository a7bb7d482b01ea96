magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 719 544 753 595
rect 1087 544 1121 595
rect 1455 544 1489 595
rect 75 289 109 408
rect 351 289 385 408
rect 627 289 661 408
rect 627 51 661 255
rect 719 85 753 408
rect 811 289 845 408
rect 811 51 845 255
rect 995 289 1029 408
rect 995 51 1029 255
rect 1087 153 1121 408
rect 1087 51 1121 119
rect 1179 289 1213 408
rect 1179 51 1213 255
rect 1363 289 1397 408
rect 1363 51 1397 255
rect 1455 85 1489 408
rect 1547 289 1581 408
rect 1823 289 1857 408
rect 2099 289 2133 408
rect 1547 51 1581 255
<< viali >>
rect 719 595 753 629
rect 1087 595 1121 629
rect 1455 595 1489 629
rect 75 255 109 289
rect 351 255 385 289
rect 627 255 661 289
rect 719 51 753 85
rect 811 255 845 289
rect 995 255 1029 289
rect 1087 119 1121 153
rect 1179 255 1213 289
rect 1363 255 1397 289
rect 1455 51 1489 85
rect 1547 255 1581 289
rect 1823 255 1857 289
rect 2099 255 2133 289
<< metal1 >>
rect 707 629 765 635
rect 707 626 719 629
rect 0 598 719 626
rect 707 595 719 598
rect 753 626 765 629
rect 1075 629 1133 635
rect 1075 626 1087 629
rect 753 598 1087 626
rect 753 595 765 598
rect 707 589 765 595
rect 1075 595 1087 598
rect 1121 626 1133 629
rect 1256 626 1262 638
rect 1121 598 1262 626
rect 1121 595 1133 598
rect 1075 589 1133 595
rect 1256 586 1262 598
rect 1314 626 1320 638
rect 1443 629 1501 635
rect 1443 626 1455 629
rect 1314 598 1455 626
rect 1314 586 1320 598
rect 1443 595 1455 598
rect 1489 626 1501 629
rect 1489 598 2208 626
rect 1489 595 1501 598
rect 1443 589 1501 595
rect 63 289 121 295
rect 63 286 75 289
rect 0 258 75 286
rect 63 255 75 258
rect 109 286 121 289
rect 339 289 397 295
rect 339 286 351 289
rect 109 258 351 286
rect 109 255 121 258
rect 63 249 121 255
rect 339 255 351 258
rect 385 286 397 289
rect 520 286 526 298
rect 385 258 526 286
rect 385 255 397 258
rect 339 249 397 255
rect 520 246 526 258
rect 578 286 584 298
rect 615 289 673 295
rect 615 286 627 289
rect 578 258 627 286
rect 578 246 584 258
rect 615 255 627 258
rect 661 286 673 289
rect 799 289 857 295
rect 799 286 811 289
rect 661 258 811 286
rect 661 255 673 258
rect 615 249 673 255
rect 799 255 811 258
rect 845 286 857 289
rect 983 289 1041 295
rect 983 286 995 289
rect 845 258 995 286
rect 845 255 857 258
rect 799 249 857 255
rect 983 255 995 258
rect 1029 286 1041 289
rect 1167 289 1225 295
rect 1167 286 1179 289
rect 1029 258 1179 286
rect 1029 255 1041 258
rect 983 249 1041 255
rect 1167 255 1179 258
rect 1213 286 1225 289
rect 1351 289 1409 295
rect 1351 286 1363 289
rect 1213 258 1363 286
rect 1213 255 1225 258
rect 1167 249 1225 255
rect 1351 255 1363 258
rect 1397 286 1409 289
rect 1535 289 1593 295
rect 1535 286 1547 289
rect 1397 258 1547 286
rect 1397 255 1409 258
rect 1351 249 1409 255
rect 1535 255 1547 258
rect 1581 286 1593 289
rect 1811 289 1869 295
rect 1811 286 1823 289
rect 1581 258 1823 286
rect 1581 255 1593 258
rect 1535 249 1593 255
rect 1811 255 1823 258
rect 1857 286 1869 289
rect 2087 289 2145 295
rect 2087 286 2099 289
rect 1857 258 2099 286
rect 1857 255 1869 258
rect 1811 249 1869 255
rect 2087 255 2099 258
rect 2133 286 2145 289
rect 2133 258 2208 286
rect 2133 255 2145 258
rect 2087 249 2145 255
rect 1075 153 1133 159
rect 1075 150 1087 153
rect 0 122 1087 150
rect 1075 119 1087 122
rect 1121 150 1133 153
rect 1256 150 1262 162
rect 1121 122 1262 150
rect 1121 119 1133 122
rect 1075 113 1133 119
rect 1256 110 1262 122
rect 1314 150 1320 162
rect 1314 122 2208 150
rect 1314 110 1320 122
rect 707 85 765 91
rect 707 82 719 85
rect 0 54 719 82
rect 707 51 719 54
rect 753 82 765 85
rect 888 82 894 94
rect 753 54 894 82
rect 753 51 765 54
rect 707 45 765 51
rect 888 42 894 54
rect 946 82 952 94
rect 1443 85 1501 91
rect 1443 82 1455 85
rect 946 54 1455 82
rect 946 42 952 54
rect 1443 51 1455 54
rect 1489 82 1501 85
rect 1489 54 2208 82
rect 1489 51 1501 54
rect 1443 45 1501 51
<< via1 >>
rect 1262 586 1314 638
rect 526 246 578 298
rect 1262 110 1314 162
rect 894 42 946 94
<< metal2 >>
rect 538 304 566 680
rect 526 298 578 304
rect 526 240 578 246
rect 538 36 566 240
rect 906 100 934 680
rect 1274 644 1302 680
rect 1262 638 1314 644
rect 1262 580 1314 586
rect 1274 168 1302 580
rect 1262 162 1314 168
rect 1262 104 1314 110
rect 894 94 946 100
rect 894 36 946 42
rect 1274 36 1302 104
use tap_p  r1_1_tap
timestamp 0
transform 1 0 0 0 1 340
box 69 41 115 167
use dummy_nfet  r1_2_dummy
timestamp 1798183264
transform 1 0 184 0 1 340
box 63 27 305 231
use unit_nfet  r1_3_unit1
timestamp 1798183264
transform 1 0 552 0 1 340
box 63 39 305 231
use unit_nfet  r1_4_unit0
timestamp 1798183264
transform 1 0 920 0 1 408
box 63 39 305 231
use unit_nfet  r1_5_unit1
timestamp 1798183264
transform 1 0 1288 0 1 340
box 63 39 305 231
use dummy_nfet  r1_6_dummy
timestamp 1798183264
transform 1 0 1656 0 1 340
box 63 27 305 231
use tap_p  r1_7_tap
timestamp 0
transform 1 0 2024 0 1 340
box 69 41 115 167
<< labels >>
rlabel metal2 1274 652 1302 680 0 REF
port 1 nsew signal bidirectional
rlabel metal2 906 652 934 680 0 OUT
port 2 nsew signal output
rlabel metal2 538 652 566 680 0 VSS
port 3 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2208 680
string stenmag_matched 0 1
string stenmag_primitive mirror
string stenmag_ring none
string stenmag_rows {1 0 1}
<< end >>
