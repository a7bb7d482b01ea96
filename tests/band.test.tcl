source [file join [file dirname [info script]] lib.tcl]

# Segments in db units on a 92-unit column pitch
proc segment {net lo hi args} {
    set points [expr {$args eq {} ? [lsort -integer -unique [list $lo $hi]] : $args}]
    return [dict create net $net lo $lo hi $hi points $points]
}

proc pack {args} {
    return [stenmag::pack_tracks $args 92]
}

# LEFT EDGE
gives tracks/overlap_apart {A B} {pack [segment A 0 276 0] [segment B 184 460 460]}
gives tracks/one_column_apart {{A B}} {pack [segment A 0 184] [segment B 276 460]}
gives tracks/touching_spans_apart {A B} {pack [segment A 0 184 0] [segment B 184 460 460]}
gives tracks/order_kept_swapped {{A B}} {pack [segment B 276 460] [segment A 0 184]}
gives tracks/one_contact {A} {pack [segment A 92 92]}
gives tracks/one_contact_beside {{A B}} {pack [segment A 92 92] [segment B 184 184]}

# A via next to one on the track below, diagonally or above it, leaves a free track between them.
gives tracks/diagonal_spaced {{A C} {} B} {pack [segment A 0 184 184] [segment B 92 460 276] [segment C 552 644 552]}
gives tracks/same_column_spaced {A {} B} {pack [segment A 0 184 184] [segment B 92 460 184]}
gives tracks/two_columns_apart {A B} {pack [segment A 0 184 184] [segment B 92 460 368]}
gives tracks/diagonal_spaced_swapped {{A C} {} B} {pack [segment C 552 644 552] [segment B 92 460 276] [segment A 0 184 184]}

# A waiting segment parts two crowded tracks and otherwise goes last.
gives tracks/filler_between {A BODY B} {
    pack [segment A 0 184 184] [segment B 92 460 276] [dict create net BODY lo 0 hi 920 points {46 874} filler 1]
}
gives tracks/filler_last {{A B} BODY} {
    pack [segment A 184 276] [segment B 460 552] [dict create net BODY lo 0 hi 920 points {46 874} filler 1]
}

# REFUSED
refuses tracks/garbled_span "stenmag: segment of A runs from '276' to '0'" {pack [segment A 276 0]}
refuses tracks/garbled_number "stenmag: segment of A runs from 'x' to '92'" {pack [dict create net A lo x hi 92 points 92]}
refuses tracks/no_points "stenmag: a track segment has no points" {pack [dict create net A lo 0 hi 92]}
refuses tracks/point_outside "stenmag: segment of A has a via at '368' outside its span" {pack [segment A 0 92 368]}
gives tracks/empty {} {pack}
refuses band/empty "switch s: no band to lay out" {stenmag::band_layout "switch s" {} {} {} {} none}
refuses band/garbled "switch s: a band has no items" {stenmag::band_layout "switch s" {{device nfet_01v8 body VSS}} {} {} {} none}

# LONE CONTACTS
# Two one-pitch fingers in series share the diffusion of their inner node M, which no other leaf and no
# port touches, so M gets no mcon. Column 276 carries M above the row and G2 below it, and keeps G2's.
proc finger {flip s d g} {
    return [dict create kind switch label switch name finger width 92 height 340 flip $flip inset 1 \
                ports {S {{0 0}} D {{92 340}} G {{0 340}}} nets [dict create S $s D $d G $g]]
}
set tap [dict create kind tap label tap name tap width 92 height 272 flip 0 inset 0 ports {B {{92 68}}} nets {B VSS}]
set band [dict create device nfet_01v8 body VSS items [list $tap [stenmag::space_item 92] \
              [finger 0 A M G1] [finger 1 M B G2] [stenmag::space_item 92]]]
set plan [stenmag::band_layout "switch lone" [list $band] {A B G1 G2 VSS} {} {} none]
gives band/lone_contact_unwired 1 {llength [lsearch -all -index 0 [dict get $plan mcon] 276]}
set ported [stenmag::band_layout "switch lone" [list $band] {A B G1 G2 M VSS} {} {} none]
gives band/lone_port_wired 2 {llength [lsearch -all -index 0 [dict get $ported mcon] 276]}
gives band/neighbours_wired {184 368} {lsort -integer -unique [lmap m [dict get $plan mcon] {expr {[lindex $m 0] in {184 368} ? [lindex $m 0] : [continue]}}]}

# STRAP COLUMNS
set mirrored [list [segment DA 92 828] [segment DB 276 644]]
gives straps/mirrored_pair {DA 368 DB 552} {stenmag::strap_columns 1 9 $mirrored {DA DB} {} {{DA DB}}}
gives straps/mirrored_pair_swapped {DB 368 DA 552} {stenmag::strap_columns 1 9 $mirrored {DA DB} {} {{DB DA}}}
gives straps/within_span {S 276} {stenmag::strap_columns 1 9 [list [segment S 276 276]] {S} {} {}}
gives straps/nearest_centre {S 460} {stenmag::strap_columns 1 9 [list [segment S 0 920]] {S} {} {}}
gives straps/beside_other_contact {S 552} {
    stenmag::strap_columns 1 9 [list [segment S 368 552]] {S} {{x 368 side below net A} {x 460 side below net A}} {}
}
refuses straps/none_left "stenmag: no met2 column left for T" {
    stenmag::strap_columns 1 1 [list [segment S 92 92] [segment T 92 92]] {S T} {} {}
}
puts done
