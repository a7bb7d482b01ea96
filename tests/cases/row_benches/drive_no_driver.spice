.subckt cim_row WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS
bnot_w drive_wb vss v = pwl(v(w, vss), 0, 1, 0.4, 1, 0.65, 0, 1, 0)
rnot_w drive_wb wb 10k
bnot_wb drive_w vss v = pwl(v(wb, vss), 0, 1, 0.4, 1, 0.65, 0, 1, 0)
rnot_wb drive_w w 10k
cw w vss 1f
cwb wb vss 1f
saccess_w wbl w wwl vss access
saccess_wb wb wblb wwl vss access
.model access sw vt=0.5 vh=0.1 ron=100 roff=1e15
rin_load in vss 8k
sen_load en en_load th vss pass
ren_load en_load vss 18k
bplate plate_on vss v = v(in, vss) * v(w, vss)
bplate_off plate_off vss v = 1 - v(in, vss) * v(w, vss)
splate vdd bp plate_on vss plate
splate_off bp vss plate_off vss plate
breference reference_on vss v = v(en, vss) * v(th, vss)
breference_off reference_off vss v = 1 - v(en, vss) * v(th, vss)
sreference vdd bpr reference_on vss plate
sreference_off bpr vss reference_off vss plate
.model pass sw vt=0.6 vh=0.05 ron=1 roff=1e15
.model plate sw vt=0.6 vh=0.05 ron=10k roff=1e15
.ends
.subckt cim_row_mirror WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS
xrow WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS cim_row
.ends
