source [file join [file dirname [info script]] lib.tcl]

set reference [source [file join $root primitives mimarray mimarray.params.tcl]]

# PARAMETERS
gives params/mimarray_reference ok {stenmag::check_params mimarray m $reference; set ok ok}
refuses params/mimarray_width "mimarray m: w 2.0 um is not the 3.0 um that the leaf mim_unit is drawn at" {
    stenmag::check_params mimarray m [dict merge $reference {w 2.0}]
}
refuses params/mimarray_ring "mimarray m: ring 'p' is not one of none" {stenmag::check_params mimarray m [dict merge $reference {ring p}]}
refuses params/mimarray_device "mimarray m: device 'nfet_01v8' is not one of cap_mim_m3_1" {
    stenmag::check_params mimarray m [dict merge $reference {device nfet_01v8}]
}
refuses params/mimarray_groups "mimarray m: groups 'A 8 B' is not a list of names and unit counts" {
    stenmag::check_params mimarray m [dict merge $reference {groups {A 8 B}}]
}
refuses params/mimarray_pads_step "mimarray m: pads is not centre or 8 rows of 2 pad columns from 5, 3" {
    stenmag::check_params mimarray m [dict merge $reference [list pads [concat [lrepeat 7 {5 5}] {{5 4}}]]]
}
refuses params/mimarray_pads_rows "mimarray m: pads is not centre or 8 rows of 2 pad columns from 5, 3" {
    stenmag::check_params mimarray m [dict merge $reference [list pads [lrepeat 7 {5 3}]]]
}
refuses params/mimarray_pads_word "mimarray m: pads is not centre or 8 rows of 2 pad columns from 5, 3" {
    stenmag::check_params mimarray m [dict merge $reference {pads middle}]
}
gives params/mimarray_pads_map ok {stenmag::check_params mimarray m [dict merge $reference [list pads [lrepeat 8 {5 3}]]]; set ok ok}
refuses params/diffpair_mim_device "diffpair d: device 'cap_mim_m3_1' is not one of nfet_01v8, pfet_01v8" {
    stenmag::check_params diffpair d [dict merge [source [file join $root primitives diffpair diffpair.params.tcl]] {device cap_mim_m3_1}]
}

# MAPS
gives map/cc {{A B} {B A}} {stenmag::mim_map [dict merge $reference {rows 2 groups {A 2 B 2}}] m}
refuses map/cc_unequal "m: placement cc needs two groups of equal counts, not A 6 B 2" {
    stenmag::mim_map [dict merge $reference {rows 4 groups {A 6 B 2}}] m
}
refuses map/size "m: the map is not 2 rows of 2 group names" {
    stenmag::mim_map [dict merge $reference {rows 2 groups {A 2 B 2} placement {{A B}}}] m
}
refuses map/unknown_group "m: the map names C, which is no group of A, B" {
    stenmag::mim_map [dict merge $reference {rows 2 groups {A 2 B 2} placement {{A B} {C A}}}] m
}
refuses map/count "m: the map holds 3 units of A, the groups ask for 2" {
    stenmag::mim_map [dict merge $reference {rows 2 groups {A 2 B 2} placement {{A A} {B A}}}] m
}
# Reference groups mapped to rows 4j to 4j + 3 put each group off the stack's centre.
set stacked {}
for {set r 0} {$r < 16} {incr r} {
    lappend stacked [expr {$r % 2 ? [list REF[expr {$r / 4}] TOP] : [list TOP REF[expr {$r / 4}]]}]
}
refuses map/reference_rows_stacked "m: group REF0 centres at column 0.5, row 1.5, off the array's centre at column 0.5, row 7.5" {
    stenmag::mim_map [dict merge $reference {rows 16 groups {TOP 16 REF0 4 REF1 4 REF2 4 REF3 4}} [list placement $stacked]] m
}

# UNITS
proc cap {name top bottom} {
    return [dict create name $name nets [list $top $bottom] model sky130_fd_pr__cap_mim_m3_1 w 3.0 l 3.0]
}
set map {{A B} {B A}}
set caps [list [cap XA0 TA A_R0] [cap XB0 TB B_R0] [cap XA1 TA A_R1] [cap XB1 TB B_R1]]
gives units/placed {0 1 1 0} {lmap unit [stenmag::mim_units $map $caps m] {dict get $unit column}}
refuses units/bottom_name "m: XA0 has its bottom plate on A0, which names no unit GROUP_R<row> of the map" {
    stenmag::mim_units $map [lreplace $caps 0 0 [cap XA0 TA A0]] m
}
refuses units/twice "m: two caps have their bottom plate on A_R0" {stenmag::mim_units $map [lreplace $caps 2 2 [cap XA1 TA A_R0]] m}
refuses units/missing "m: the subcircuit has 3 caps, the map 4 units" {stenmag::mim_units $map [lrange $caps 0 2] m}

# LAYOUT
set small [dict merge $reference {rows 2 groups {A 2 B 2}}]
refuses layout/three_plates "m: the units have 3 top plates (TA, TB, TC); the array routes two" {
    stenmag::mim_layout m $small [stenmag::mim_units $map [lreplace $caps 3 3 [cap XB1 TC B_R1]] m]
}
refuses layout/pitch "m: row_pitch 4.76 um is not whole placement steps of at least 5.100 um" {
    stenmag::mim_layout m [dict merge $small {row_pitch 4.76}] [stenmag::mim_units $map $caps m]
}
set plan [stenmag::mim_layout m $small [stenmag::mim_units $map $caps m]]
gives layout/one_crossing 1 {llength [dict get $plan met3]}
gives layout/crossing_vias 2 {llength [dict get $plan via3]}
# A unit whose pad stands three steps in takes the leaf drawn that way, and its pin moves with the pad.
set moved [stenmag::mim_layout m [dict merge $small {pads {{5 3} {3 5}}}] [stenmag::mim_units $map $caps m]]
gives layout/pad_leaves {mim_unit mim_unit_c3 mim_unit mim_unit_c3} {lmap leaf [lrange [dict get $moved leaves] 0 3] {lindex $leaf 0}}
gives layout/pad_labels {460 1196 1380 276} {lmap label [lrange [dict get $moved labels] 0 3] {lindex $label 2}}
puts done
