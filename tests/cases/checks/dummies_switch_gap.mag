magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 0 714 1656 1326
<< locali >>
rect 719 1241 753 1309
rect 719 1156 753 1207
rect 903 1156 937 1275
rect 75 765 109 1020
rect 351 765 385 1020
rect 627 765 661 1020
rect 811 833 845 1020
rect 995 901 1029 1020
rect 1271 765 1305 1020
rect 1547 765 1581 1020
rect 719 561 753 629
rect 719 476 753 527
rect 903 476 937 595
rect 75 85 109 340
rect 351 85 385 340
rect 627 85 661 340
rect 811 153 845 340
rect 995 221 1029 340
rect 1271 85 1305 340
rect 1547 85 1581 340
<< viali >>
rect 719 1207 753 1241
rect 903 1275 937 1309
rect 75 731 109 765
rect 351 731 385 765
rect 995 867 1029 901
rect 811 799 845 833
rect 627 731 661 765
rect 1271 731 1305 765
rect 1547 731 1581 765
rect 719 527 753 561
rect 903 595 937 629
rect 75 51 109 85
rect 351 51 385 85
rect 995 187 1029 221
rect 811 119 845 153
rect 627 51 661 85
rect 1271 51 1305 85
rect 1547 51 1581 85
<< metal1 >>
rect 244 1306 250 1318
rect 0 1278 250 1306
rect 244 1266 250 1278
rect 302 1306 308 1318
rect 891 1309 949 1315
rect 891 1306 903 1309
rect 302 1278 903 1306
rect 302 1266 308 1278
rect 891 1275 903 1278
rect 937 1306 949 1309
rect 937 1278 1656 1306
rect 937 1275 949 1278
rect 891 1269 949 1275
rect 428 1238 434 1250
rect 0 1210 434 1238
rect 428 1198 434 1210
rect 486 1238 492 1250
rect 707 1241 765 1247
rect 707 1238 719 1241
rect 486 1210 719 1238
rect 486 1198 492 1210
rect 707 1207 719 1210
rect 753 1238 765 1241
rect 753 1210 1656 1238
rect 753 1207 765 1210
rect 707 1201 765 1207
rect 983 901 1041 907
rect 983 898 995 901
rect 0 870 995 898
rect 983 867 995 870
rect 1029 898 1041 901
rect 1072 898 1078 910
rect 1029 870 1078 898
rect 1029 867 1041 870
rect 983 861 1041 867
rect 1072 858 1078 870
rect 1130 898 1136 910
rect 1130 870 1656 898
rect 1130 858 1136 870
rect 520 830 526 842
rect 0 802 526 830
rect 520 790 526 802
rect 578 830 584 842
rect 799 833 857 839
rect 799 830 811 833
rect 578 802 811 830
rect 578 790 584 802
rect 799 799 811 802
rect 845 830 857 833
rect 845 802 1656 830
rect 845 799 857 802
rect 799 793 857 799
rect 63 765 121 771
rect 63 762 75 765
rect 0 734 75 762
rect 63 731 75 734
rect 109 762 121 765
rect 152 762 158 774
rect 109 734 158 762
rect 109 731 121 734
rect 63 725 121 731
rect 152 722 158 734
rect 210 762 216 774
rect 339 765 397 771
rect 339 762 351 765
rect 210 734 351 762
rect 210 722 216 734
rect 339 731 351 734
rect 385 762 397 765
rect 615 765 673 771
rect 615 762 627 765
rect 385 734 627 762
rect 385 731 397 734
rect 339 725 397 731
rect 615 731 627 734
rect 661 762 673 765
rect 1259 765 1317 771
rect 1259 762 1271 765
rect 661 734 1271 762
rect 661 731 673 734
rect 615 725 673 731
rect 1259 731 1271 734
rect 1305 762 1317 765
rect 1535 765 1593 771
rect 1535 762 1547 765
rect 1305 734 1547 762
rect 1305 731 1317 734
rect 1259 725 1317 731
rect 1535 731 1547 734
rect 1581 762 1593 765
rect 1581 734 1656 762
rect 1581 731 1593 734
rect 1535 725 1593 731
rect 891 629 949 635
rect 891 626 903 629
rect 0 598 903 626
rect 891 595 903 598
rect 937 626 949 629
rect 1164 626 1170 638
rect 937 598 1170 626
rect 937 595 949 598
rect 891 589 949 595
rect 1164 586 1170 598
rect 1222 626 1228 638
rect 1222 598 1656 626
rect 1222 586 1228 598
rect 428 558 434 570
rect 0 530 434 558
rect 428 518 434 530
rect 486 558 492 570
rect 707 561 765 567
rect 707 558 719 561
rect 486 530 719 558
rect 486 518 492 530
rect 707 527 719 530
rect 753 558 765 561
rect 753 530 1656 558
rect 753 527 765 530
rect 707 521 765 527
rect 983 221 1041 227
rect 983 218 995 221
rect 0 190 995 218
rect 983 187 995 190
rect 1029 218 1041 221
rect 1072 218 1078 230
rect 1029 190 1078 218
rect 1029 187 1041 190
rect 983 181 1041 187
rect 1072 178 1078 190
rect 1130 218 1136 230
rect 1130 190 1656 218
rect 1130 178 1136 190
rect 520 150 526 162
rect 0 122 526 150
rect 520 110 526 122
rect 578 150 584 162
rect 799 153 857 159
rect 799 150 811 153
rect 578 122 811 150
rect 578 110 584 122
rect 799 119 811 122
rect 845 150 857 153
rect 845 122 1656 150
rect 845 119 857 122
rect 799 113 857 119
rect 63 85 121 91
rect 63 82 75 85
rect 0 54 75 82
rect 63 51 75 54
rect 109 82 121 85
rect 339 85 397 91
rect 339 82 351 85
rect 109 54 351 82
rect 109 51 121 54
rect 63 45 121 51
rect 339 51 351 54
rect 385 82 397 85
rect 615 85 673 91
rect 615 82 627 85
rect 385 54 627 82
rect 385 51 397 54
rect 339 45 397 51
rect 615 51 627 54
rect 661 82 673 85
rect 1259 85 1317 91
rect 1259 82 1271 85
rect 661 54 1271 82
rect 661 51 673 54
rect 615 45 673 51
rect 1259 51 1271 54
rect 1305 82 1317 85
rect 1348 82 1354 94
rect 1305 54 1354 82
rect 1305 51 1317 54
rect 1259 45 1317 51
rect 1348 42 1354 54
rect 1406 82 1412 94
rect 1535 85 1593 91
rect 1535 82 1547 85
rect 1406 54 1547 82
rect 1406 42 1412 54
rect 1535 51 1547 54
rect 1581 82 1593 85
rect 1581 54 1656 82
rect 1581 51 1593 54
rect 1535 45 1593 51
<< via1 >>
rect 250 1266 302 1318
rect 434 1198 486 1250
rect 1078 858 1130 910
rect 526 790 578 842
rect 158 722 210 774
rect 1170 586 1222 638
rect 434 518 486 570
rect 1078 178 1130 230
rect 526 110 578 162
rect 1354 42 1406 94
<< metal2 >>
rect 170 780 198 1360
rect 262 1324 290 1360
rect 250 1318 302 1324
rect 250 1260 302 1266
rect 158 774 210 780
rect 158 716 210 722
rect 170 36 198 716
rect 262 36 290 1260
rect 446 1256 474 1360
rect 434 1250 486 1256
rect 434 1192 486 1198
rect 446 576 474 1192
rect 538 848 566 1360
rect 1090 916 1118 1360
rect 1078 910 1130 916
rect 1078 852 1130 858
rect 526 842 578 848
rect 526 784 578 790
rect 434 570 486 576
rect 434 512 486 518
rect 446 36 474 512
rect 538 168 566 784
rect 1090 236 1118 852
rect 1182 644 1210 1360
rect 1170 638 1222 644
rect 1170 580 1222 586
rect 1078 230 1130 236
rect 1078 172 1130 178
rect 526 162 578 168
rect 526 104 578 110
rect 538 36 566 104
rect 1090 36 1118 172
rect 1182 36 1210 580
rect 1366 100 1394 1360
rect 1354 94 1406 100
rect 1354 36 1406 42
use tap_p  r1_1_tap
timestamp 0
transform 1 0 0 0 1 272
box 69 41 115 167
use dummy_nfet  r1_2_dummy
timestamp 1798183264
transform 1 0 184 0 1 272
box 63 27 305 231
use switch_n  r1_4_switch
timestamp 1798183264
transform 1 0 644 0 1 272
box -29 39 213 231
use switch_n  r1_5_switch
timestamp 1798183264
transform 1 0 920 0 1 272
box -29 39 213 231
use dummy_nfet  r1_7_dummy
timestamp 1798183264
transform 1 0 1104 0 1 272
box 63 27 305 231
use tap_p  r1_8_tap
timestamp 0
transform 1 0 1472 0 1 272
box 69 41 115 167
use tap_n  r2_1_tap
timestamp 0
transform 1 0 0 0 1 952
box 0 0 184 272
use dummy_pfet  r2_2_dummy
timestamp 1798183264
transform 1 0 184 0 1 952
box 0 0 368 272
use switch_p  r2_4_switch
timestamp 1798183264
transform 1 0 644 0 1 952
box -92 0 276 272
use switch_p  r2_5_switch
timestamp 1798183264
transform 1 0 828 0 1 952
box -92 0 276 272
use dummy_pfet  r2_7_dummy
timestamp 1798183264
transform 1 0 1104 0 1 952
box 0 0 368 272
use tap_n  r2_8_tap
timestamp 0
transform 1 0 1472 0 1 952
box 0 0 184 272
<< labels >>
rlabel metal2 446 1332 474 1360 0 IN
port 1 nsew signal input
rlabel metal2 1090 1332 1118 1360 0 OUT
port 2 nsew signal bidirectional
rlabel metal2 1182 1332 1210 1360 0 EN
port 3 nsew signal input
rlabel metal2 262 1332 290 1360 0 ENB
port 4 nsew signal input
rlabel metal2 170 1332 198 1360 0 VDD
port 5 nsew power bidirectional
rlabel metal2 1366 1332 1394 1360 0 VSS
port 6 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1656 1360
string stenmag_primitive switch
string stenmag_ring none
<< end >>
