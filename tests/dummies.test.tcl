source [file join [file dirname [info script]] checks_lib.tcl]

# ROW ENDS
passes check/dummies_clean dummies dummies_clean
passes check/dummies_base_diffpair dummies base_diffpair
passes check/dummies_base_crosspair dummies base_crosspair
passes check/dummies_base_mirror dummies base_mirror
fails check/dummies_left_missing dummies dummies_left_missing \
    {"row at y 2.040 um: the left end is r2_2_unit0 (unit_nfet) at x 0.920 um, not a dummy"} {"*right end*" "*y 0.340*"}
fails check/dummies_right_missing dummies dummies_right_missing \
    {"row at y 2.040 um: the right end is r2_4_unit0 (unit_nfet) at x 4.600 um, not a dummy"} {"*left end*" "*y 0.340*"}
# The base pair with its left tap and left dummy swapped, the tap between the dummy and the first unit
fails check/dummies_dummy_outside_tap dummies dummies_dummy_outside_tap \
    {"row at y 2.040 um: the left end is r1_3_unit0 (unit_nfet) at x 3.220 um, not a dummy"} {"*right*"}
# The base pair with its right dummy moved 46 um right, past the right tap
fails check/dummies_far_dummy dummies dummies_far_dummy \
    {"row at y 2.040 um: the right end is r1_6_unit0 (unit_nfet) at x 8.740 um, not a dummy"} {"*left*"}
# The base pair with its right dummy moved 5 nm right
fails check/dummies_dummy_step dummies dummies_dummy_step \
    {"row at y 2.040 um: the right dummy r1_7_dummy (dummy_nfet) is 0.005 um away from r1_6_unit0, not abutting it"}
# The base cross pair with its right dummy drawn by dummy_nfet
fails check/dummies_wrong_type dummies dummies_wrong_type \
    {"row at y 2.040 um: the right dummy r1_7_dummy (dummy_nfet) is nfet_01v8, the row's devices are pfet_01v8"} {"*left*"}

# SWITCH ROWS
# A switch row ends in off fingers, gate and outer diffusion on the body, abutting its end switches.
passes check/dummies_base_switch dummies base_switch
# The base switch with its right n dummy r1_6_dummy moved 0.46 um right, a step from r1_5_switch
fails check/dummies_switch_far dummies dummies_switch_far \
    {"row at y 0.000 um: the right dummy r1_6_dummy (switch_n) is 0.460 um away from r1_5_switch, not abutting it"} {"*y 2.720*"}
# The base switch with its right n dummy r1_6_dummy drawn by switch_p
fails check/dummies_switch_wrong_type dummies dummies_switch_wrong_type \
    {"row at y 0.000 um: the right dummy r1_6_dummy (switch_p) is pfet_01v8, the row's devices are nfet_01v8"}
# A switch row whose diffusion breaks between r1_4_switch and r1_6_switch, which share no net
passes check/dummies_switch_gap dummies base_break
# The base mirror with the diode r1_4_unit0 left out, an empty slot in the middle of the row
fails check/dummies_empty_slot dummies dummies_empty_slot \
    {"row at y 1.700 um: r1_3_unit1 and r1_5_unit1 do not abut (r1_3_unit1 ends at x 4.600 um, r1_5_unit1 starts at x 6.440 um)"} {"*dummy*"}

# The base mirror with its diode r1_4_unit0 raised one step, as a narrower unit stands in its band
passes check/dummies_raised_unit dummies dummies_raised_unit

# SWITCH ROWS WITHOUT TAPS
# dummies_tapless draws its rows and no tap, as cim_row_drive does, and the block around it ties the off
# fingers' gates to its taps. The cases are written by tapless.tcl beside them.
passes check/dummies_tapless_clean dummies dummies_tapless_clean
# The primitive judged alone, with no block to find its body in
fails check/dummies_tapless_alone dummies dummies_tapless {
    "row at y 0.000 um: the left end is r1_1_dummy (switch_n) at x 0.000 um, not a dummy"
    "row at y 0.000 um: the right end is r1_3_dummy (switch_n) at x 0.920 um, not a dummy"
    "row at y 2.720 um: the left end is r2_1_dummy (switch_p) at x 0.000 um, not a dummy"
    "row at y 2.720 um: the right end is r2_3_dummy (switch_p) at x 0.920 um, not a dummy"
}
# The right n gate on a met1 wire IN instead of the VSS rail
fails check/dummies_tapless_signal dummies dummies_tapless_signal \
    {"subcell dummies_tapless: row at y 0.000 um: the right end is r1_3_dummy (switch_n) at x 0.920 um, not a dummy"} \
    {"*left end*" "*y 2.720*"}
# The block without its two taps
fails check/dummies_tapless_no_tap dummies dummies_tapless_no_tap {
    "subcell dummies_tapless: has no taps of its own and block dummies_tapless_no_tap draws no p tap for the body of its nfet_01v8 fingers"
    "subcell dummies_tapless: has no taps of its own and block dummies_tapless_no_tap draws no n tap for the body of its pfet_01v8 fingers"
    "subcell dummies_tapless: row at y 0.000 um: the left end is r1_1_dummy *"
    "subcell dummies_tapless: row at y 0.000 um: the right end is r1_3_dummy *"
    "subcell dummies_tapless: row at y 2.720 um: the left end is r2_1_dummy *"
    "subcell dummies_tapless: row at y 2.720 um: the right end is r2_3_dummy *"
}
# The n tap under the VSS rail and the p tap under the VDD rail
fails check/dummies_tapless_swapped dummies dummies_tapless_swapped {
    "subcell dummies_tapless: row at y 0.000 um: the left end is r1_1_dummy *"
    "subcell dummies_tapless: row at y 0.000 um: the right end is r1_3_dummy *"
    "subcell dummies_tapless: row at y 2.720 um: the left end is r2_1_dummy *"
    "subcell dummies_tapless: row at y 2.720 um: the right end is r2_3_dummy *"
} {"*draws no*"}
# A second placement of the primitive whose gates no wire reaches
fails check/dummies_tapless_twice dummies dummies_tapless_twice {
    "subcell dummies_tapless: row at y 0.000 um: the left end is r1_1_dummy *"
    "subcell dummies_tapless: row at y 2.720 um: the right end is r2_3_dummy *"
}
# The VSS rail's rect without its top edge
fails check/dummies_tapless_garbled dummies dummies_tapless_garbled {"cannot judge: * line 11: unreadable rect 'rect 69 90 391'"}
# The primitive's use naming a cell that has no file
fails check/dummies_tapless_missing dummies dummies_tapless_missing {"cannot judge: no file for subcell dummies_tapless_gone in *"}
# The built rows, whose taps sit in the latch leaf
foreach cell {cim_row cim_row_mirror} {
    passes check/dummies_$cell dummies [file join $root build mag $cell.mag]
}

# MIM COLUMNS
passes check/dummies_base_mimarray dummies base_mimarray
# The base array without the top dummy of its left column
fails check/dummies_mim_no_end_dummy dummies mim_no_end_dummy {"column at x 0.000 um: the top end is u3_0 (mim_unit) at y 25.840 um, not a dummy"}
puts done
