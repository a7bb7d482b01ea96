magic
tech sky130A
magscale 1 2
timestamp 0
<< metal2 >>
rect 432 5267 488 5341
rect 1352 5267 1408 5341
rect 432 3975 488 4049
rect 1352 3975 1408 4049
rect 432 2683 488 2757
rect 1352 2683 1408 2757
rect 432 1391 488 1465
rect 1352 1391 1408 1465
<< metal3 >>
rect 514 5000 520 5064
rect 584 5062 590 5064
rect 1434 5062 1440 5064
rect 584 5002 1440 5062
rect 584 5000 590 5002
rect 1434 5000 1440 5002
rect 1504 5000 1510 5064
rect 514 3640 520 3704
rect 584 3702 590 3704
rect 1434 3702 1440 3704
rect 584 3642 1440 3702
rect 584 3640 590 3642
rect 1434 3640 1440 3642
rect 1504 3640 1510 3704
rect 514 2416 520 2480
rect 584 2478 590 2480
rect 1434 2478 1440 2480
rect 584 2418 1440 2478
rect 584 2416 590 2418
rect 1434 2416 1440 2418
rect 1504 2416 1510 2480
<< via3 >>
rect 520 5000 584 5064
rect 1440 5000 1504 5064
rect 520 3640 584 3704
rect 1440 3640 1504 3704
rect 520 2416 584 2480
rect 1440 2416 1504 2480
<< metal4 >>
rect 338 6914 1318 6974
rect 522 5065 582 5652
rect 519 5064 585 5065
rect 519 5000 520 5064
rect 584 5000 585 5064
rect 519 4999 585 5000
rect 1258 4912 1318 5652
rect 1439 5064 1505 5065
rect 1439 5000 1440 5064
rect 1504 5000 1505 5064
rect 1439 4999 1505 5000
rect 338 4852 1318 4912
rect 338 3852 398 4852
rect 338 3792 1318 3852
rect 519 3704 585 3705
rect 519 3640 520 3704
rect 584 3640 585 3704
rect 519 3639 585 3640
rect 522 2481 582 3639
rect 519 2480 585 2481
rect 519 2416 520 2480
rect 584 2416 585 2480
rect 519 2415 585 2416
rect 1258 2328 1318 3792
rect 1442 3705 1502 4999
rect 1439 3704 1505 3705
rect 1439 3640 1440 3704
rect 1504 3640 1505 3704
rect 1439 3639 1505 3640
rect 1439 2480 1505 2481
rect 1439 2416 1440 2480
rect 1504 2416 1505 2480
rect 1439 2415 1505 2416
rect 338 2268 1318 2328
rect 338 1776 398 2268
rect 1442 1776 1502 2415
rect 338 454 1318 514
use mim_dummy  d0_0
timestamp 0
transform 1 0 0 0 1 0
box 132 103 788 812
use mim_dummy  d0_1
timestamp 0
transform 1 0 920 0 1 0
box 132 103 788 812
use mim_dummy  d5_0
timestamp 0
transform 1 0 0 0 1 6460
box 132 103 788 812
use mim_dummy  d5_1
timestamp 0
transform 1 0 920 0 1 6460
box 132 103 788 812
use mim_unit  u0_0
timestamp 0
transform 1 0 0 0 1 1292
box 132 99 788 812
use mim_unit  u0_1
timestamp 0
transform 1 0 920 0 1 1292
box 132 99 788 812
use mim_unit  u1_0
timestamp 0
transform 1 0 0 0 1 2584
box 132 99 788 812
use mim_unit  u1_1
timestamp 0
transform 1 0 920 0 1 2584
box 132 99 788 812
use mim_unit  u2_0
timestamp 0
transform 1 0 0 0 1 3876
box 132 99 788 812
use mim_unit  u2_1
timestamp 0
transform 1 0 920 0 1 3876
box 132 99 788 812
use mim_unit  u3_0
timestamp 0
transform 1 0 0 0 1 5168
box 132 99 788 812
use mim_unit  u3_1
timestamp 0
transform 1 0 920 0 1 5168
box 132 99 788 812
<< labels >>
rlabel metal2 446 1414 474 1442 0 A_R0
port 1 nsew signal bidirectional
rlabel metal2 1366 1414 1394 1442 0 B_R0
port 2 nsew signal bidirectional
rlabel metal2 1366 2706 1394 2734 0 A_R1
port 3 nsew signal bidirectional
rlabel metal2 446 2706 474 2734 0 B_R1
port 4 nsew signal bidirectional
rlabel metal2 446 3998 474 4026 0 A_R2
port 5 nsew signal bidirectional
rlabel metal2 1366 3998 1394 4026 0 B_R2
port 6 nsew signal bidirectional
rlabel metal2 1366 5290 1394 5318 0 A_R3
port 7 nsew signal bidirectional
rlabel metal2 446 5290 474 5318 0 B_R3
port 8 nsew signal bidirectional
rlabel metal4 338 454 398 514 0 VSS
port 9 nsew ground bidirectional
rlabel metal4 368 6944 368 6944 0 VSS
rlabel metal4 338 1776 398 1806 0 TA
port 10 nsew signal bidirectional
rlabel metal4 1442 1776 1502 1806 0 TB
port 11 nsew signal bidirectional
<< properties >>
string FIXED_BBOX 0 0 1840 7480
string stenmag_groups {A B} {B A} {A B} {B A}
string stenmag_primitive mimarray
string stenmag_ring none
<< end >>
