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

# BUILT DIFFERENTIAL PAIR
foreach check {grid centroid dummies rings} {
    passes check/diffpair_$check $check [file join $root build mag diffpair.mag]
}
puts done
