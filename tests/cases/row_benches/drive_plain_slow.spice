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
bplate drive_bp vss v = v(in, vss) * v(w, vss)
rplate drive_bp bp 100k
splate bp vss wb vss clear
breference drive_bpr vss v = v(en, vss) * v(th, vss)
rreference drive_bpr bpr 50k
sreference bpr vss thb vss clear
.model clear sw vt=0.5 vh=0.1 ron=10 roff=1e15
.ends
.subckt cim_row_mirror WWL WBL WBLB IN EN TH THB BP BPR W WB VDD VSS
bnot_w drive_wb vss v = pwl(v(w, vss), 0, 1, 0.4, 1, 0.65, 0, 1, 0)
rnot_w drive_wb wb 10k
bnot_wb drive_w vss v = pwl(v(wb, vss), 0, 1, 0.4, 1, 0.65, 0, 1, 0)
rnot_wb drive_w w 10k
cw w vss 1f
cwb wb vss 1f
saccess_w wbl w wwl vss access
saccess_wb wb wblb wwl vss access
.model access sw vt=0.5 vh=0.1 ron=100 roff=1e15
bplate drive_bp vss v = v(in, vss) * v(w, vss)
rplate drive_bp bp 50k
splate bp vss wb vss clear
breference drive_bpr vss v = v(en, vss) * v(th, vss)
rreference drive_bpr bpr 50k
sreference bpr vss thb vss clear
.model clear sw vt=0.5 vh=0.1 ron=10 roff=1e15
.ends
.subckt en_driver EN LINE VDD VSS
bline line_drive vss v = v(en, vss)
rline line_drive line 1
.ends
