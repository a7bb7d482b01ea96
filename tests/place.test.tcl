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

# COMMON CENTROID, UNEQUAL EVEN COUNTS
gives place/cc_two_six {{1 0 1 1} {1 1 0 1}} {stenmag::arrange cc {2 6} t}
gives place/cc_six_two {{0 0 1 0} {0 1 0 0}} {stenmag::arrange cc {6 2} t}
gives place/cc_two_six_centroid same {same_centroid [stenmag::arrange cc {2 6} t]}
gives place/cc_six_two_centroid same {same_centroid [stenmag::arrange cc {6 2} t]}
gives place/cc_unequal {{0 1 0} {0 1 0}} {stenmag::arrange cc {4 2} t}
gives place/cc_unequal_swapped {{1 0 1} {1 0 1}} {stenmag::arrange cc {2 4} t}
gives place/cc_two_four_centroid same {same_centroid [stenmag::arrange cc {2 4} t]}
gives place/cc_four_eight_centroid same {same_centroid [stenmag::arrange cc {4 8} t]}
gives place/cc_two_ten_centroid same {same_centroid [stenmag::arrange cc {2 10} t]}
gives place/cc_even_pairs {} {
    set differ {}
    for {set a 2} {$a <= 16} {incr a 2} {
        for {set b 2} {$b <= 16} {incr b 2} {
            if {[same_centroid [stenmag::arrange cc [list $a $b] t]] ne "same"} {
                lappend differ $a:$b
            }
        }
    }
    set differ
}

# IMPOSSIBLE COUNTS
refuses place/abba_three_three "t: unit counts 3:3 admit no arrangement symmetric*" {stenmag::arrange ABBA {3 3} t}
refuses place/abba_one_one "t: unit counts 1:1 admit no arrangement symmetric*" {stenmag::arrange ABBA {1 1} t}
refuses place/abab_odd "t: pattern ABAB needs an even unit count*" {stenmag::arrange ABAB {1 4} t}
refuses place/cc_odd "t: pattern cc needs two devices with even unit counts, not 3:3" {stenmag::arrange cc {3 3} t}
refuses place/cc_one_three "t: pattern cc needs two devices with even unit counts, not 1:3" {stenmag::arrange cc {1 3} t}
refuses place/cc_three_one "t: pattern cc needs two devices with even unit counts, not 3:1" {stenmag::arrange cc {3 1} t}
refuses place/cc_three_five "t: pattern cc needs two devices with even unit counts, not 3:5" {stenmag::arrange cc {3 5} t}
refuses place/cc_five_three "t: pattern cc needs two devices with even unit counts, not 5:3" {stenmag::arrange cc {5 3} t}
refuses place/cc_two_three "t: pattern cc needs two devices with even unit counts, not 2:3" {stenmag::arrange cc {2 3} t}
refuses place/cc_three_two "t: pattern cc needs two devices with even unit counts, not 3:2" {stenmag::arrange cc {3 2} t}
refuses place/cc_three_devices "t: pattern cc needs two devices with even unit counts, not 2:2:2" {stenmag::arrange cc {2 2 2} t}
refuses place/count_zero "t: unit count '0'*" {stenmag::arrange ABBA {0 2} t}
refuses place/pattern_unknown "t: unknown pattern 'AABB'" {stenmag::arrange AABB {2 2} t}
puts done
