.subckt cim_row WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS
bfollow_wb follow_wb vss v = pwl(v(w, vss), 0, 1, 0.3, 1, 0.55, 0, 1, 0)
rfollow_wb follow_wb wb 1k
bfollow_w follow_w vss v = pwl(v(wb, vss), 0, 1, 0.4, 1, 0.65, 0, 1, 0)
rfollow_w follow_w w 1k
.ends
