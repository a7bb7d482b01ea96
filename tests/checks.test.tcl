source [file join [file dirname [info script]] checks_lib.tcl]

# INPUTS NO CHECK CAN JUDGE
foreach check {grid centroid dummies rings} {
    fails check/${check}_missing $check no_such {"cannot judge: stenmag: cannot read *"}
    fails check/${check}_empty $check empty {"cannot judge: stenmag: * is not a Magic cell"}
    fails check/${check}_garbled $check garbled {"cannot judge: * line 6: unreadable rect 'rect 0 326 920'"}
    fails check/${check}_garbled_use $check garbled_use {"cannot judge: * line 7: unreadable transform 'transform 1 0 0 0 1'"}
    fails check/${check}_missing_leaf $check missing_leaf {"cannot judge: no file for subcell no_such_leaf in *"}
    fails check/${check}_array $check array {"cannot judge: * arrayed uses are not read"}
    fails check/${check}_directory $check $folder {"cannot judge: *"}
}
fails check/grid_blank grid blank {"holds no shapes or instances"}
fails check/centroid_blank centroid blank {"no stenmag_primitive property"}
fails check/dummies_blank dummies blank {"holds no leaf instances"}
fails check/rings_blank rings blank {"no stenmag_ring property"}

# GRID
passes check/grid_clean grid grid_clean
passes check/grid_fine_clean grid grid_fine_clean
fails check/grid_origin_off grid grid_origin_off {"instance r1_1_tap origin 0.005 0.000 um is off the 0.460 x 0.340 um placement grid"}
fails check/grid_corner_off grid grid_corner_off {"instance r1_1_tap FIXED_BBOX corner 0.465 0.340 um is off *"} {"*origin*"}
fails check/grid_bbox_off grid grid_bbox_off {"subcell grid_leaf_wide: FIXED_BBOX * is 0.465 x 0.340 um, not a whole number of *"}
fails check/grid_wire_off grid grid_wire_off {
    "metal1 rect 0.000 1.635 4.600 1.775 um: bottom edge at y 1.635 um is not 0.070, 0.115 or 0.130 um below a met1 track *"
    "metal1 rect 0.000 1.635 4.600 1.775 um: top edge at y 1.775 um is not * above a met1 track *"
}
fails check/grid_li1_off grid grid_li1_off {
    "locali rect 1.300 * left edge at x 1.300 um is not 0.085 um left of a li1 track *"
    "locali rect 1.300 * right edge at x 1.470 um *"
}
fails check/grid_fine_off grid grid_fine_off {"metal1 rect 0.000 1.630 4.6025 1.770 um is off the 5 nm grid (magscale 1 4)"} {"*edge*"}

# Vias: the via1 cut of the base pair one 5 nm step right within its pads
fails check/grid_via_step grid grid_via_step {"via1 at 6.905 1.700 um is not on a crossing of met2 and met1 tracks *"} {"*edge*"}
# Vias: the via1 cut and its met2 pads 0.23 um right of the crossing
fails check/grid_via_off grid grid_via_off {"via1 at 7.130 1.700 um is not on a crossing *"}
passes check/grid_base_diffpair grid base_diffpair
# Vias: the via1 of grid_clean in five rects, as Magic writes a via that an mcon stacks on
passes check/grid_via_split grid grid_via_split
# Vias: the same five rects one 5 nm step right
fails check/grid_via_split_off grid grid_via_split_off {"via1 at 3.225 1.700 um is not on a crossing *"}
# Wires: one met1 rect on its track, the clean cell of the cases below
passes check/grid_wire_clean grid grid_wire_clean
# Wires: the bottom edge 0.07 um below a track and the top edge 0.13 um above the next
fails check/grid_edges_apart grid grid_edges_apart {"metal1 rect 0.000 1.630 4.600 2.170 um: its edges at y 1.630 and 2.170 um are not centred on one met1 track *"}
# Wires: both edges 0.13 um from the same track, as a via pad has them
passes check/grid_wire_wide grid grid_wire_wide
# Wires: a met4 jog one wire width tall from the track at 1.84 um to the one at 4.6 um, against met4's direction
passes check/grid_jog grid grid_jog
# Wires: the same jog with its right end one 5 nm step past the track's wire edge
fails check/grid_jog_off grid grid_jog_off {"metal4 rect 1.690 2.000 4.755 2.300 um: right edge at x 4.755 um is not *"}
# Wires: the same jog one 5 nm step taller than a wire, so a fat wire whose edges sit on two tracks
fails check/grid_jog_thick grid grid_jog_thick {"metal4 rect 1.690 2.000 4.750 2.305 um: its edges at x 1.690 and 4.750 um are not centred *"}
# Hierarchy: the base pair with one met1 track wire one 5 nm step up, placed in a parent
fails check/grid_sub_parent_off grid grid_sub_parent_off {"subcell grid_sub_wire_off: metal1 rect 2.890 1.295 11.415 1.435 um: bottom edge *"}
passes check/grid_sub_parent_clean grid grid_sub_parent_clean
# Outline: the base pair's FIXED_BBOX moved one 5 nm step right, width and height kept
fails check/grid_top_corner_off grid grid_top_corner_off {"FIXED_BBOX corner 0.005 0.000 um is off the 0.460 x 0.340 um placement grid"}
passes check/grid_top_corner_step grid grid_top_corner_step
# Layer names: the off-track wire of grid_wire_off under Magic's alias m1
fails check/grid_alias_off grid grid_alias_off {"metal1 rect 0.000 1.635 4.600 1.775 um: bottom edge *"}
passes check/grid_alias_clean grid grid_alias_clean

# BLOCKS
# A block judges the primitives it places: base_diffpair placed alone in a block
passes check/centroid_block_clean centroid block_clean
passes check/dummies_block_clean dummies block_clean
# The block places centroid_one_step, whose devices are one step off
fails check/centroid_block_off centroid block_off {"subcell centroid_one_step: device D=DA G=GA centroid is 0.005 um in x *"}
# The block places dummies_far_dummy, whose right dummy stands far off
fails check/dummies_block_far dummies block_dummy_far {"subcell dummies_far_dummy: row at y 2.040 um: the right end is r1_6_unit0 *"}
# A block that places nothing
fails check/centroid_block_empty centroid block_empty {"block block_empty places no primitive"}
fails check/dummies_block_empty dummies block_empty {"block block_empty places no primitive"}

# READING
# A layer that sky130A does not have
fails check/read_layer_unknown grid read_layer_unknown {"cannot judge: * line 5: 'metal9' is no layer of sky130A"}
# A cell of the made-up kit nokit
fails check/read_tech_nokit grid read_tech_nokit {"cannot judge: stenmag: no Magic technology file for 'nokit' *"}
# The left dummy of the base pair moved below the end marker, where Magic does not read it
fails check/read_after_end dummies read_after_end {"*r1_3_unit0*"}
# An off-grid instance below the end marker of grid_clean
passes check/read_after_end_clean grid read_after_end_clean
# The tap of grid_clean read from read_folder/, whose outline is one 5 nm step wider
fails check/read_folder_other grid read_folder_other {"subcell tap_p: FIXED_BBOX 0.000 0.000 0.925 1.360 um is 0.925 x 1.360 um, not a whole number *"}
# The same use naming the kit's leaf folder
passes check/read_folder_kit grid read_folder_kit
# A use naming a folder that does not exist
fails check/read_folder_missing grid read_folder_missing {"cannot judge: instance r1_1_tap: no file for subcell tap_p at *"}
# The base pair with its last tap read from read_folder/ and the others from the kit
fails check/read_folder_twice grid read_folder_twice {"cannot judge: instance r1_8_tap: subcell tap_p is read from * and also named at *"}

# BUILT DIFFERENTIAL PAIR
foreach check {grid centroid dummies rings} {
    passes check/diffpair_$check $check [file join $root build mag diffpair.mag]
}
puts done
