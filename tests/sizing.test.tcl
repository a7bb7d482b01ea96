source [file join [file dirname [info script]] lib.tcl]

# PLANS AT THE LEAF'S BASE AND ABOVE IT
foreach {name w l} {base 0.42 0.15 l_half 0.42 0.5 w_two 2.0 0.15 reference 0.5 0.5 odd_rest 0.63 0.235} {
    gives sizing/${name}_on_track {} {stenmag::off_track [dict get [stenmag::size_plan unit_nfet $w $l who] ports]}
}
gives sizing/name unit_nfet_w2p00_l0p50 {dict get [stenmag::size_plan unit_nfet 2.0 0.5 who] name}
gives sizing/name_five_nm unit_nfet_w0p425_l0p155 {stenmag::size_name unit_nfet 0.425 0.155}
gives sizing/name_apart 0 {expr {[stenmag::size_name unit_nfet 0.42 0.15] eq [stenmag::size_name unit_nfet 0.425 0.15]}}
refuses sizing/name_off_grid "unit_nfet: size 0.4201 um is not on the 5 nm grid" {stenmag::size_name unit_nfet 0.4201 0.15}
refuses sizing/name_garbled "*" {stenmag::size_name unit_nfet 0.42x 0.15}

# L 0.5: the gate widens by 0.35 um and each source and drain region by 0.055 um, to a two-step pitch
gives sizing/l_half_steps {{x 252 11} {x 230 70} {x 208 11} {x 160 11} {x 138 70} {x 116 11} {y 163 0} {y 107 0}} {
    dict get [stenmag::size_plan unit_nfet 0.42 0.5 who] steps
}
gives sizing/l_half_bbox {0 0 552 272} {dict get [stenmag::size_plan unit_nfet 0.42 0.5 who] bbox}
# W 2.0: W grows by 1.58 um and the gate contact by 0.12 um more, to the next met1 track
gives sizing/w_two_bbox {0 0 368 612} {dict get [stenmag::size_plan unit_nfet 2.0 0.15 who] bbox}

# Switch leaf: W 0.84 grows the diffusion by 0.42 um and each gate-contact side by 0.13 um, to 7 steps
gives sizing/switch_wp_bbox {0 0 92 476} {dict get [stenmag::size_plan switch_p 0.84 0.15 who] bbox}
gives sizing/switch_wp_steps {{y 246 26} {y 170 84} {y 94 26}} {dict get [stenmag::size_plan switch_p 0.84 0.15 who] steps}
gives sizing/switch_wp_on_track {} {stenmag::off_track [dict get [stenmag::size_plan switch_p 0.84 0.15 who] ports]}

# REFUSED
refuses sizing/switch_w_odd "switch s: w 0.425 um would put the diffusion of leaf switch_n 0.005 um off its centre line;*" {
    stenmag::size_plan switch_n 0.425 0.15 "switch s"
}
refuses sizing/w_below_base "diffpair d: w 0.4 um is below the leaf unit_nfet base of 0.42 um" {stenmag::size_plan unit_nfet 0.4 0.5 "diffpair d"}
refuses sizing/l_below_base "diffpair d: l 0.145 um is below the leaf unit_nfet base of 0.15 um" {stenmag::size_plan unit_nfet 1.0 0.145 "diffpair d"}
refuses sizing/off_grid "diffpair d: w 0.501 um is not on the 5 nm grid" {stenmag::size_plan unit_nfet 0.501 0.5 "diffpair d"}
refuses sizing/no_leaf "stenmag: no leaf cell unit_nokit for kit sky130" {stenmag::size_plan unit_nokit 0.5 0.5 "diffpair d"}
refuses sizing/no_marks "stenmag: leaf tap_p has no stretch mark stenmag_base" {stenmag::size_plan tap_p 0.5 0.5 "diffpair d"}

# MAG TEXT
refuses mag/missing "stenmag: cannot read *" {stenmag::mag_read [file join $cases no_such.mag]}
refuses mag/short_transform "*line 7: unreadable transform*" {stenmag::mag_read [file join $cases checks garbled_use.mag]}
refuses mag/garbled "*line 6: unreadable rect 'rect 63 65 123'" {stenmag::mag_read [file join $cases garbled.mag]}
refuses mag/unended "*has no end marker" {stenmag::mag_read [file join $cases unended.mag]}
gives mag/leaf_ports {S {{92 68} {276 68}} D {{184 68}} G {{184 204}}} {stenmag::mag_ports [stenmag::leaf unit_nfet]}
puts done
