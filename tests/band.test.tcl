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
