source [file join [file dirname [info script]] lib.tcl]

# A cell 3.4 um tall, in db units, whose pins are straps from edge to edge at the given x
proc strip {width args} {
    set pins [dict create]
    foreach {name x} $args {
        dict set pins $name [list $x 0 680 {} 0]
    }
    return [dict create bbox [list 0 0 $width 680] pins $pins wells {} clear {}]
}

set cells [dict create \
    wide [strip 1840 A 92 B 460 E 1748] \
    close [strip 920 A 276 B 368]]

proc layout {cell nets {ports {}}} {
    return [stenmag::block_layout "block t" [list [list [list a $cell]] [list [list b $cell]]] $::cells $nets $ports]
}

# Met3 tracks of each net's branches, bottom first
proc tracks {plan} {
    set found [dict create]
    foreach wire [lsort -integer -index 0 [dict get $plan met3]] {
        lassign $wire y - - net
        dict lappend found $net $y
    }
    return $found
}

# Branches of two nets on one track closer than the met3 end space, with the larger via pad at each end
proc crowded {plan} {
    lassign [stenmag::pad_reach via3 below] - pad
    set end [stenmag::db [stenmag::rule met3 end]]
    set found {}
    foreach a [dict get $plan met3] {
        foreach b [dict get $plan met3] {
            lassign $a ya loa hia neta
            lassign $b yb lob hib netb
            if {$ya == $yb && $neta < $netb && $loa - $pad < $hib + $pad + $end && $lob - $pad < $hia + $pad + $end} {
                lappend found [list $neta $netb $ya]
            }
        }
    }
    return $found
}

# Vias of one kind on the same or a neighbouring column of neighbouring tracks
proc neighbours {plan} {
    set found {}
    set track [stenmag::track_pitch met3]
    foreach {kind layer} {via2 met2 via3 met4} {
        set pitch [stenmag::track_pitch $layer]
        foreach a [dict get $plan $kind] {
            foreach b [dict get $plan $kind] {
                lassign $a xa ya
                lassign $b xb yb
                if {$yb - $ya == $track && abs($xa - $xb) <= $pitch} {
                    lappend found [list $kind $a $b]
                }
            }
        }
    }
    return $found
}

# PINS
gives pins/switch_straps {IN {276 444 1020 476 0} ENB {552 784 1020 816 0} VDD {184 580 1020 {612 816} 0}} {
    set pins [dict get [stenmag::block_cell [file join $cases checks base_switch.mag]] pins]
    dict filter $pins key IN VDD ENB
}

# TRACKS
# Q's branch lies within P's in row a, so it takes the next track. In row b the two lie apart and share one.
set nets [dict create P {{a A} {b E}} Q {{a B} {b B}}]
set plan [layout wide $nets]
gives tracks/overlap_apart {P {136 816} Q {272 816}} {tracks $plan}
gives tracks/overlap_not_crowded {} {crowded $plan}
gives tracks/order_kept [lsort [dict get $plan met3]] {
    lsort [dict get [layout wide [dict create Q {{b B} {a B}} P {{b E} {a A}}]] met3]
}

# TRUNKS
gives trunks/two_rows {{920 136 816 P}} {lsearch -all -inline -index 3 [dict get $plan met4] P}
gives trunks/port_to_top {{368 272 1496 Q}} {
    lsearch -all -inline -index 3 [dict get [layout wide $nets {{Q output signal}}] met4] Q
}

# DIAGONAL VIAS
# Q's strap stands one column right of P's, so its via2 skips the track right above P's.
set plan [layout close [dict create P {{a A} {b A}} Q {{a B} {b B}}]]
gives vias/diagonal_apart {P {136 816} Q {408 1088}} {tracks $plan}
gives vias/no_neighbours {} {neighbours $plan}

# WELLS
# A ring's well reaching 0.25 um below its outline would come within 0.13 um of the p taps along the top
# of the cell below, so the upper row stands a step higher.
dict set cells taps [dict create bbox {0 0 920 680} pins {} wells {} clear {{26 0 612 920 680}}]
dict set cells ring [dict create bbox {0 0 920 680} pins {} wells {{-38 -50 958 730}} clear {}]
dict set cells upper [dict create bbox {0 0 920 680} pins {} wells {{0 340 920 680}} clear {}]
dict set cells lower [dict create bbox {0 0 920 680} pins {} wells {{0 0 920 340}} clear {}]
dict set cells plain [dict create bbox {0 0 920 680} pins {} wells {} clear {}]
proc place {rows} {
    return [stenmag::block_layout "block t" $rows $::cells {} {}]
}
gives wells/ring_above_taps {b ring 0 816} {lindex [dict get [place {{{a taps}} {{b ring}}}] cells] 1}
gives wells/facing_joined {{920 340 1012 680}} {dict get [place {{{a upper} {b upper}}}] wells}
# Wells that meet only at a corner cannot be joined, so the upper row moves up to the well spacing.
gives wells/corner_apart {c lower 0 952} {lindex [dict get [place {{{a plain} {b upper}} {{c lower}}}] cells] 2}

# REFUSED
refuses nets/one_pin "block t: net P has one pin and is no port" {layout wide {P {{a A}}}}
refuses nets/unknown_pin "block t: net P: b (wide) has no pin Z" {layout wide {P {{a A} {b Z}}}}
refuses nets/unplaced "block t: net P: instance c is not placed" {layout wide {P {{a A} {c A}}}}
refuses nets/two_nets "block t: net Q: pin A of a is also in net P" {layout wide {P {{a A} {b A}} Q {{a A} {b B}}}}
refuses nets/port_without_net "block t: port R is no net" {layout wide {P {{a A} {b A}}} {{R input signal}}}
puts done
