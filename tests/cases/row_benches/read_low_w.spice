.subckt cim_row WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS
bnot_w drive_wb vss v = pwl(v(w, vss), 0, 1, 0.4, 1, 0.65, 0, 1, 0)
rnot_w drive_wb wb 100
bnot_wb drive_w vss v = pwl(v(wb, vss), 0, 1, 0.4, 1, 0.65, 0.05, 1, 0.05)
rnot_wb drive_w w 100
cw w vss 1f
cwb wb vss 1f
saccess_w wbl w wwl vss access_w
saccess_wb wb wblb wwl vss access_wb
.model access_w sw vt=0.5 vh=0.1 ron=1k roff=1e15
.model access_wb sw vt=0.5 vh=0.1 ron=1k roff=1e15
rbp bp vss 1k
rbpr bpr vss 1k
.ends
