* a stand-in extraction of the comparator's wiring
.subckt strongarm INP INN EVAL PD OUT VDD VSS
Cw0 INP__label0xn1 VSS 10e-15
Cw1 INN__label1xn1 VSS 10e-15
Cw2 p__a_1_2t0 VSS 8e-15
Cw3 q__a_3_2t0 VSS -8e-15
Cw4 xn__a_4_4t1 VDD 12e-15
Cw5 xp__a_5_4t1 VDD 12e-15
Cw6 INP__label0xn1 xn__a_4_4t2 0.5e-15
Cw7 INN__label1xn1 xp__a_5_4t2 0.5e-15
Cw8 INP__label0xn2 p__a_1_2t1 1e-15
Cw9 INN__label1xn2 q__a_3_2t1 1e-15
Cw10 p__a_1_2t0 p__a_1_2t1 5e-15
Cw11 q__a_3_2t0 q__a_3_2t1 1e-15
.ends strongarm
