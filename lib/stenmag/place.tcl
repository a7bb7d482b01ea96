# ARRANGEMENT
# Rows of device indices (0 is A, 1 is B, ...) for a pattern and a unit count per device. Plain Tcl.

proc stenmag::arrange {pattern counts who} {
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "$who: unit count '$count' is not a whole number of 1 or more"
        }
    }
    switch -- $pattern {
        ABBA {
            return [list [palindrome $counts $who]]
        }
        ABAB {
            foreach count $counts {
                if {$count % 2} {
                    error "$who: pattern ABAB needs an even unit count on every device, not [join $counts :]"
                }
            }
            set row [spread [halves $counts]]
            return [list $row [lreverse $row]]
        }
        cc {
            # Each device must fill both rows alike to centre in y, so each count must be even. Three or
            # more devices take ABAB, which lays out the same row and reversal.
            if {[llength $counts] != 2 || [lindex $counts 0] % 2 || [lindex $counts 1] % 2} {
                error "$who: pattern cc needs two devices with even unit counts, not [join $counts :]"
            }
            set half [halves $counts]

            # Equal counts, ABBA over BAAB
            if {[lindex $counts 0] == [lindex $counts 1]} {
                if {[catch {palindrome $half $who} row]} {
                    set row [spread $half]
                }
                set swapped {}
                foreach device $row {
                    lappend swapped [expr {1 - $device}]
                }
                return [list $row $swapped]
            }

            # Unequal counts, a row over its reversal
            set row [spread $half]
            return [list $row [lreverse $row]]
        }
        default {
            error "$who: unknown pattern '$pattern'"
        }
    }
}

proc stenmag::halves {counts} {
    set half {}
    foreach count $counts {
        lappend half [expr {$count / 2}]
    }
    return $half
}

# One row, symmetric about its centre; the device with an odd count, if any, takes the centre.
proc stenmag::palindrome {counts who} {
    set odd {}
    set total 0
    foreach count $counts device [range [llength $counts]] {
        incr total $count
        if {$count % 2} {
            lappend odd $device
        }
    }
    if {[llength $odd] > 1 || ([llength $odd] == 1 && $total % 2 == 0)} {
        error "$who: unit counts [join $counts :] admit no arrangement symmetric about the row centre"
    }
    set half [spread [halves $counts]]
    return [concat $half $odd [lreverse $half]]
}

# Spread the devices evenly along a row: each place goes to the device furthest behind its share.
proc stenmag::spread {counts} {
    set total 0
    foreach count $counts {
        incr total $count
    }
    set placed [lrepeat [llength $counts] 0]
    set row {}
    for {set place 1} {$place <= $total} {incr place} {
        set best -1
        set lag 0
        foreach count $counts device [range [llength $counts]] {
            if {[lindex $placed $device] >= $count} {
                continue
            }
            set behind [expr {double($count) * $place / $total - [lindex $placed $device]}]
            if {$best < 0 || $behind > $lag + 1e-9} {
                set best $device
                set lag $behind
            }
        }
        lappend row $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $row
}

proc stenmag::range {n} {
    set list {}
    for {set i 0} {$i < $n} {incr i} {
        lappend list $i
    }
    return $list
}

# Centroid of each device in unit places, column and row, for equal unit widths
proc stenmag::centroids {rows} {
    set sums [dict create]
    foreach row $rows y [range [llength $rows]] {
        foreach device $row x [range [llength $row]] {
            dict incr sums $device,n
            dict incr sums $device,x $x
            dict incr sums $device,y $y
        }
    }
    set result [dict create]
    foreach device [lsort -integer -unique [concat {*}$rows]] {
        set n [dict get $sums $device,n]
        dict set result $device [list [expr {double([dict get $sums $device,x]) / $n}] \
                                      [expr {double([dict get $sums $device,y]) / $n}]]
    }
    return $result
}
