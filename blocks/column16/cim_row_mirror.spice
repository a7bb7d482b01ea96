.subckt cim_row_mirror WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS
Xrow WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS cim_row
.ends
