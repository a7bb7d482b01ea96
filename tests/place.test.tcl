source [file join [file dirname [info script]] lib.tcl]

proc same_centroid {rows} {
    set centres [dict values [stenmag::centroids $rows]]
    foreach centre [lrange $centres 1 end] {
        if {$centre ne [lindex $centres 0]} {
            return "centroids differ: [stenmag::centroids $rows]"
        }
    }
    return same
}

# PATTERNS
gives place/abba_rows {{0 1 1 0}} {stenmag::arrange ABBA {2 2} t}
gives place/abba_centroid same {same_centroid [stenmag::arrange ABBA {2 2} t]}
gives place/abab_rows {{0 1} {1 0}} {stenmag::arrange ABAB {2 2} t}
gives place/abab_centroid same {same_centroid [stenmag::arrange ABAB {4 4} t]}
gives place/cc_rows {{0 1 1 0} {1 0 0 1}} {stenmag::arrange cc {4 4} t}
gives place/cc_centroid same {same_centroid [stenmag::arrange cc {4 4} t]}
gives place/cc_six same {same_centroid [stenmag::arrange cc {6 6} t]}

# UNEQUAL COUNTS, BOTH ORDERS
gives place/one_to_four {{1 1 0 1 1}} {stenmag::arrange ABBA {1 4} t}
gives place/four_to_one {{0 0 1 0 0}} {stenmag::arrange ABBA {4 1} t}
gives place/one_to_four_centroid same {same_centroid [stenmag::arrange ABBA {1 4} t]}
gives place/two_to_three_symmetric 1 {
    set row [lindex [stenmag::arrange ABBA {2 3} t] 0]
    expr {$row eq [lreverse $row]}
}

# IMPOSSIBLE COUNTS
refuses place/abba_three_three "t: unit counts 3:3 admit no arrangement symmetric*" {stenmag::arrange ABBA {3 3} t}
refuses place/abba_one_one "t: unit counts 1:1 admit no arrangement symmetric*" {stenmag::arrange ABBA {1 1} t}
refuses place/abab_odd "t: pattern ABAB needs an even unit count*" {stenmag::arrange ABAB {1 4} t}
refuses place/cc_unequal "t: pattern cc needs two devices with equal even unit counts*" {stenmag::arrange cc {4 2} t}
refuses place/cc_unequal_swapped "t: pattern cc needs two devices with equal even unit counts*" {stenmag::arrange cc {2 4} t}
refuses place/cc_odd "t: pattern cc needs two devices*" {stenmag::arrange cc {3 3} t}
refuses place/count_zero "t: unit count '0'*" {stenmag::arrange ABBA {0 2} t}
refuses place/pattern_unknown "t: unknown pattern 'AABB'" {stenmag::arrange AABB {2 2} t}
puts done
