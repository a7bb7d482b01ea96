* a stand-in extraction of the comparator's wiring
.subckt strongarm INP INN EVAL PD OUT VDD VSS
.ends strongarm
