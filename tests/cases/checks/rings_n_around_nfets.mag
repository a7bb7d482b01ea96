magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 0 2760 884
<< locali >>
rect 811 697 845 765
rect 811 612 845 663
rect 1179 612 1213 731
rect 1547 612 1581 731
rect 1915 697 1949 765
rect 1915 612 1949 663
rect 167 289 201 476
rect 443 289 477 476
rect 719 357 753 476
rect 719 119 753 323
rect 811 221 845 476
rect 811 119 845 187
rect 903 357 937 476
rect 903 119 937 323
rect 1087 357 1121 476
rect 1087 119 1121 323
rect 1179 153 1213 476
rect 1271 357 1305 476
rect 1271 119 1305 323
rect 1455 357 1489 476
rect 1455 119 1489 323
rect 1547 153 1581 476
rect 1639 357 1673 476
rect 1639 119 1673 323
rect 1823 357 1857 476
rect 1823 119 1857 323
rect 1915 221 1949 476
rect 1915 119 1949 187
rect 2007 357 2041 476
rect 2007 119 2041 323
rect 2283 289 2317 476
rect 2559 289 2593 476
<< viali >>
rect 811 663 845 697
rect 1179 731 1213 765
rect 1547 731 1581 765
rect 1915 663 1949 697
rect 167 255 201 289
rect 443 255 477 289
rect 719 323 753 357
rect 811 187 845 221
rect 903 323 937 357
rect 1087 323 1121 357
rect 1179 119 1213 153
rect 1271 323 1305 357
rect 1455 323 1489 357
rect 1547 119 1581 153
rect 1639 323 1673 357
rect 1823 323 1857 357
rect 1915 187 1949 221
rect 2007 323 2041 357
rect 2283 255 2317 289
rect 2559 255 2593 289
<< metal1 >>
rect 980 762 986 774
rect 92 734 986 762
rect 980 722 986 734
rect 1038 762 1044 774
rect 1167 765 1225 771
rect 1167 762 1179 765
rect 1038 734 1179 762
rect 1038 722 1044 734
rect 1167 731 1179 734
rect 1213 762 1225 765
rect 1535 765 1593 771
rect 1535 762 1547 765
rect 1213 734 1547 762
rect 1213 731 1225 734
rect 1167 725 1225 731
rect 1535 731 1547 734
rect 1581 762 1593 765
rect 1581 734 2668 762
rect 1581 731 1593 734
rect 1535 725 1593 731
rect 799 697 857 703
rect 799 694 811 697
rect 92 666 811 694
rect 799 663 811 666
rect 845 694 857 697
rect 1716 694 1722 706
rect 845 666 1722 694
rect 845 663 857 666
rect 799 657 857 663
rect 1716 654 1722 666
rect 1774 694 1780 706
rect 1903 697 1961 703
rect 1903 694 1915 697
rect 1774 666 1915 694
rect 1774 654 1780 666
rect 1903 663 1915 666
rect 1949 694 1961 697
rect 1949 666 2668 694
rect 1949 663 1961 666
rect 1903 657 1961 663
rect 707 357 765 363
rect 707 354 719 357
rect 92 326 719 354
rect 707 323 719 326
rect 753 354 765 357
rect 891 357 949 363
rect 891 354 903 357
rect 753 326 903 354
rect 753 323 765 326
rect 707 317 765 323
rect 891 323 903 326
rect 937 354 949 357
rect 1075 357 1133 363
rect 1075 354 1087 357
rect 937 326 1087 354
rect 937 323 949 326
rect 891 317 949 323
rect 1075 323 1087 326
rect 1121 354 1133 357
rect 1259 357 1317 363
rect 1259 354 1271 357
rect 1121 326 1271 354
rect 1121 323 1133 326
rect 1075 317 1133 323
rect 1259 323 1271 326
rect 1305 354 1317 357
rect 1348 354 1354 366
rect 1305 326 1354 354
rect 1305 323 1317 326
rect 1259 317 1317 323
rect 1348 314 1354 326
rect 1406 354 1412 366
rect 1443 357 1501 363
rect 1443 354 1455 357
rect 1406 326 1455 354
rect 1406 314 1412 326
rect 1443 323 1455 326
rect 1489 354 1501 357
rect 1627 357 1685 363
rect 1627 354 1639 357
rect 1489 326 1639 354
rect 1489 323 1501 326
rect 1443 317 1501 323
rect 1627 323 1639 326
rect 1673 354 1685 357
rect 1811 357 1869 363
rect 1811 354 1823 357
rect 1673 326 1823 354
rect 1673 323 1685 326
rect 1627 317 1685 323
rect 1811 323 1823 326
rect 1857 354 1869 357
rect 1995 357 2053 363
rect 1995 354 2007 357
rect 1857 326 2007 354
rect 1857 323 1869 326
rect 1811 317 1869 323
rect 1995 323 2007 326
rect 2041 354 2053 357
rect 2041 326 2668 354
rect 2041 323 2053 326
rect 1995 317 2053 323
rect 155 289 213 295
rect 155 286 167 289
rect 0 258 167 286
rect 155 255 167 258
rect 201 286 213 289
rect 431 289 489 295
rect 431 286 443 289
rect 201 258 443 286
rect 201 255 213 258
rect 155 249 213 255
rect 431 255 443 258
rect 477 286 489 289
rect 612 286 618 298
rect 477 258 618 286
rect 477 255 489 258
rect 431 249 489 255
rect 612 246 618 258
rect 670 286 676 298
rect 2271 289 2329 295
rect 2271 286 2283 289
rect 670 258 2283 286
rect 670 246 676 258
rect 2271 255 2283 258
rect 2317 286 2329 289
rect 2547 289 2605 295
rect 2547 286 2559 289
rect 2317 258 2559 286
rect 2317 255 2329 258
rect 2271 249 2329 255
rect 2547 255 2559 258
rect 2593 286 2605 289
rect 2593 258 2760 286
rect 2593 255 2605 258
rect 2547 249 2605 255
rect 799 221 857 227
rect 799 218 811 221
rect 92 190 811 218
rect 799 187 811 190
rect 845 218 857 221
rect 980 218 986 230
rect 845 190 986 218
rect 845 187 857 190
rect 799 181 857 187
rect 980 178 986 190
rect 1038 218 1044 230
rect 1903 221 1961 227
rect 1903 218 1915 221
rect 1038 190 1915 218
rect 1038 178 1044 190
rect 1903 187 1915 190
rect 1949 218 1961 221
rect 1949 190 2668 218
rect 1949 187 1961 190
rect 1903 181 1961 187
rect 1167 153 1225 159
rect 1167 150 1179 153
rect 92 122 1179 150
rect 1167 119 1179 122
rect 1213 150 1225 153
rect 1535 153 1593 159
rect 1535 150 1547 153
rect 1213 122 1547 150
rect 1213 119 1225 122
rect 1167 113 1225 119
rect 1535 119 1547 122
rect 1581 150 1593 153
rect 1716 150 1722 162
rect 1581 122 1722 150
rect 1581 119 1593 122
rect 1535 113 1593 119
rect 1716 110 1722 122
rect 1774 150 1780 162
rect 1774 122 2668 150
rect 1774 110 1780 122
<< via1 >>
rect 986 722 1038 774
rect 1722 654 1774 706
rect 1354 314 1406 366
rect 618 246 670 298
rect 986 178 1038 230
rect 1722 110 1774 162
<< metal2 >>
rect 630 304 658 884
rect 998 780 1026 884
rect 986 774 1038 780
rect 986 716 1038 722
rect 618 298 670 304
rect 618 240 670 246
rect 630 104 658 240
rect 998 236 1026 716
rect 1366 372 1394 884
rect 1734 712 1762 884
rect 1722 706 1774 712
rect 1722 648 1774 654
rect 1354 366 1406 372
rect 1354 308 1406 314
rect 986 230 1038 236
rect 986 172 1038 178
rect 998 104 1026 172
rect 1366 104 1394 308
rect 1734 168 1762 648
rect 1722 162 1774 168
rect 1722 104 1774 110
use tap_n  r1_1_tap
timestamp 0
transform 1 0 92 0 1 408
box 0 0 184 272
use dummy_nfet  r1_2_dummy
timestamp 1798183264
transform 1 0 276 0 1 408
box 0 0 368 272
use unit_nfet  r1_3_unit0
timestamp 1798183264
transform 1 0 644 0 1 408
box 0 0 368 272
use unit_nfet  r1_4_unit1
timestamp 1798183264
transform 1 0 1012 0 1 408
box 0 0 368 272
use unit_nfet  r1_5_unit1
timestamp 1798183264
transform 1 0 1380 0 1 408
box 0 0 368 272
use unit_nfet  r1_6_unit0
timestamp 1798183264
transform 1 0 1748 0 1 408
box 0 0 368 272
use dummy_nfet  r1_7_dummy
timestamp 1798183264
transform 1 0 2116 0 1 408
box 0 0 368 272
use tap_n  r1_8_tap
timestamp 0
transform 1 0 2484 0 1 408
box 0 0 184 272
use ring_n_corner  ring_1
timestamp 0
transform 1 0 0 0 1 0
box -38 -50 130 118
use ring_n_corner  ring_2
timestamp 0
transform 1 0 2668 0 1 0
box -38 -50 130 118
use ring_n_corner  ring_3
timestamp 0
transform 1 0 0 0 1 816
box -38 -50 130 118
use ring_n_corner  ring_4
timestamp 0
transform 1 0 2668 0 1 816
box -38 -50 130 118
use ring_n  ring_5
timestamp 0
transform 1 0 92 0 1 0
box -38 -50 130 118
use ring_n  ring_6
timestamp 0
transform 1 0 92 0 1 816
box -38 -50 130 118
use ring_n  ring_7
timestamp 0
transform 1 0 184 0 1 0
box -38 -50 130 118
use ring_n  ring_8
timestamp 0
transform 1 0 184 0 1 816
box -38 -50 130 118
use ring_n  ring_9
timestamp 0
transform 1 0 276 0 1 0
box -38 -50 130 118
use ring_n  ring_10
timestamp 0
transform 1 0 276 0 1 816
box -38 -50 130 118
use ring_n  ring_11
timestamp 0
transform 1 0 368 0 1 0
box -38 -50 130 118
use ring_n  ring_12
timestamp 0
transform 1 0 368 0 1 816
box -38 -50 130 118
use ring_n  ring_13
timestamp 0
transform 1 0 460 0 1 0
box -38 -50 130 118
use ring_n  ring_14
timestamp 0
transform 1 0 460 0 1 816
box -38 -50 130 118
use ring_n  ring_15
timestamp 0
transform 1 0 552 0 1 0
box -38 -50 130 118
use ring_n  ring_16
timestamp 0
transform 1 0 552 0 1 816
box -38 -50 130 118
use ring_n  ring_17
timestamp 0
transform 1 0 644 0 1 0
box -38 -50 130 118
use ring_n  ring_18
timestamp 0
transform 1 0 644 0 1 816
box -38 -50 130 118
use ring_n  ring_19
timestamp 0
transform 1 0 736 0 1 0
box -38 -50 130 118
use ring_n  ring_20
timestamp 0
transform 1 0 736 0 1 816
box -38 -50 130 118
use ring_n  ring_21
timestamp 0
transform 1 0 828 0 1 0
box -38 -50 130 118
use ring_n  ring_22
timestamp 0
transform 1 0 828 0 1 816
box -38 -50 130 118
use ring_n  ring_23
timestamp 0
transform 1 0 920 0 1 0
box -38 -50 130 118
use ring_n  ring_24
timestamp 0
transform 1 0 920 0 1 816
box -38 -50 130 118
use ring_n  ring_25
timestamp 0
transform 1 0 1012 0 1 0
box -38 -50 130 118
use ring_n  ring_26
timestamp 0
transform 1 0 1012 0 1 816
box -38 -50 130 118
use ring_n  ring_27
timestamp 0
transform 1 0 1104 0 1 0
box -38 -50 130 118
use ring_n  ring_28
timestamp 0
transform 1 0 1104 0 1 816
box -38 -50 130 118
use ring_n  ring_29
timestamp 0
transform 1 0 1196 0 1 0
box -38 -50 130 118
use ring_n  ring_30
timestamp 0
transform 1 0 1196 0 1 816
box -38 -50 130 118
use ring_n  ring_31
timestamp 0
transform 1 0 1288 0 1 0
box -38 -50 130 118
use ring_n  ring_32
timestamp 0
transform 1 0 1288 0 1 816
box -38 -50 130 118
use ring_n  ring_33
timestamp 0
transform 1 0 1380 0 1 0
box -38 -50 130 118
use ring_n  ring_34
timestamp 0
transform 1 0 1380 0 1 816
box -38 -50 130 118
use ring_n  ring_35
timestamp 0
transform 1 0 1472 0 1 0
box -38 -50 130 118
use ring_n  ring_36
timestamp 0
transform 1 0 1472 0 1 816
box -38 -50 130 118
use ring_n  ring_37
timestamp 0
transform 1 0 1564 0 1 0
box -38 -50 130 118
use ring_n  ring_38
timestamp 0
transform 1 0 1564 0 1 816
box -38 -50 130 118
use ring_n  ring_39
timestamp 0
transform 1 0 1656 0 1 0
box -38 -50 130 118
use ring_n  ring_40
timestamp 0
transform 1 0 1656 0 1 816
box -38 -50 130 118
use ring_n  ring_41
timestamp 0
transform 1 0 1748 0 1 0
box -38 -50 130 118
use ring_n  ring_42
timestamp 0
transform 1 0 1748 0 1 816
box -38 -50 130 118
use ring_n  ring_43
timestamp 0
transform 1 0 1840 0 1 0
box -38 -50 130 118
use ring_n  ring_44
timestamp 0
transform 1 0 1840 0 1 816
box -38 -50 130 118
use ring_n  ring_45
timestamp 0
transform 1 0 1932 0 1 0
box -38 -50 130 118
use ring_n  ring_46
timestamp 0
transform 1 0 1932 0 1 816
box -38 -50 130 118
use ring_n  ring_47
timestamp 0
transform 1 0 2024 0 1 0
box -38 -50 130 118
use ring_n  ring_48
timestamp 0
transform 1 0 2024 0 1 816
box -38 -50 130 118
use ring_n  ring_49
timestamp 0
transform 1 0 2116 0 1 0
box -38 -50 130 118
use ring_n  ring_50
timestamp 0
transform 1 0 2116 0 1 816
box -38 -50 130 118
use ring_n  ring_51
timestamp 0
transform 1 0 2208 0 1 0
box -38 -50 130 118
use ring_n  ring_52
timestamp 0
transform 1 0 2208 0 1 816
box -38 -50 130 118
use ring_n  ring_53
timestamp 0
transform 1 0 2300 0 1 0
box -38 -50 130 118
use ring_n  ring_54
timestamp 0
transform 1 0 2300 0 1 816
box -38 -50 130 118
use ring_n  ring_55
timestamp 0
transform 1 0 2392 0 1 0
box -38 -50 130 118
use ring_n  ring_56
timestamp 0
transform 1 0 2392 0 1 816
box -38 -50 130 118
use ring_n  ring_57
timestamp 0
transform 1 0 2484 0 1 0
box -38 -50 130 118
use ring_n  ring_58
timestamp 0
transform 1 0 2484 0 1 816
box -38 -50 130 118
use ring_n  ring_59
timestamp 0
transform 1 0 2576 0 1 0
box -38 -50 130 118
use ring_n  ring_60
timestamp 0
transform 1 0 2576 0 1 816
box -38 -50 130 118
use ring_n  ring_61
timestamp 0
transform 1 0 0 0 1 68
box -38 -50 130 118
use ring_n  ring_62
timestamp 0
transform 1 0 2668 0 1 68
box -38 -50 130 118
use ring_n  ring_63
timestamp 0
transform 1 0 0 0 1 136
box -38 -50 130 118
use ring_n  ring_64
timestamp 0
transform 1 0 2668 0 1 136
box -38 -50 130 118
use ring_n_tie  ring_65
timestamp 0
transform 1 0 0 0 1 204
box -38 -50 130 186
use ring_n_tie  ring_66
timestamp 0
transform 1 0 2668 0 1 204
box -38 -50 130 186
use ring_n  ring_67
timestamp 0
transform 1 0 0 0 1 340
box -38 -50 130 118
use ring_n  ring_68
timestamp 0
transform 1 0 2668 0 1 340
box -38 -50 130 118
use ring_n  ring_69
timestamp 0
transform 1 0 0 0 1 408
box -38 -50 130 118
use ring_n  ring_70
timestamp 0
transform 1 0 2668 0 1 408
box -38 -50 130 118
use ring_n  ring_71
timestamp 0
transform 1 0 0 0 1 476
box -38 -50 130 118
use ring_n  ring_72
timestamp 0
transform 1 0 2668 0 1 476
box -38 -50 130 118
use ring_n  ring_73
timestamp 0
transform 1 0 0 0 1 544
box -38 -50 130 118
use ring_n  ring_74
timestamp 0
transform 1 0 2668 0 1 544
box -38 -50 130 118
use ring_n  ring_75
timestamp 0
transform 1 0 0 0 1 612
box -38 -50 130 118
use ring_n  ring_76
timestamp 0
transform 1 0 2668 0 1 612
box -38 -50 130 118
use ring_n  ring_77
timestamp 0
transform 1 0 0 0 1 680
box -38 -50 130 118
use ring_n  ring_78
timestamp 0
transform 1 0 2668 0 1 680
box -38 -50 130 118
use ring_n  ring_79
timestamp 0
transform 1 0 0 0 1 748
box -38 -50 130 118
use ring_n  ring_80
timestamp 0
transform 1 0 2668 0 1 748
box -38 -50 130 118
<< labels >>
rlabel metal2 998 856 1026 884 0 A
port 1 nsew signal bidirectional
rlabel metal2 1734 856 1762 884 0 B
port 2 nsew signal bidirectional
rlabel metal2 1366 856 1394 884 0 S
port 3 nsew signal bidirectional
rlabel metal2 630 856 658 884 0 VDD
port 4 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 2760 884
string stenmag_matched 0 1
string stenmag_primitive crosspair
string stenmag_ring n
string stenmag_rows {0 1 1 0}
<< end >>
