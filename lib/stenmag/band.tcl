# BANDS (plain Tcl)
# A band is one row of leaves with met1 tracks below and above it. Each net gets a track segment on a side
# only where it has contacts there, and segments that do not overlap share a track. Met2 straps join a
# net's segments and leave at the top edge when the net is a port. An item of a band is a tap, dummy,
# unit or switch leaf, or a space; a switch leaf may be flipped about its centre line.

# raise lifts the leaf within its band, so that unit leaves of different widths keep their gates on one line.
proc stenmag::leaf_item {kind plan nets {label {}} {flip 0} {raise 0}} {
    if {$label eq {}} {
        set label $kind
    }
    lassign [dict get $plan bbox] x1 y1 x2 y2
    set inset [expr {[dict exists $plan inset] ? [dict get $plan inset] : 0}]
    return [dict create kind $kind label $label name [dict get $plan name] width [expr {$x2 - $x1}] \
                height [expr {$y2 - $y1}] ports [dict get $plan ports] nets $nets flip $flip inset $inset raise $raise]
}

proc stenmag::raise_of {item} {
    return [expr {[dict exists $item raise] ? [dict get $item raise] : 0}]
}

proc stenmag::space_item {width} {
    return [dict create kind space width $width]
}

proc stenmag::tap_plan {name} {
    set cell [leaf $name]
    return [dict create name $name bbox [mag_bbox $cell] ports [mag_ports $cell]]
}

proc stenmag::leaves_of {device} {
    if {![dict exists [kit leaves] $device]} {
        error "stenmag: no leaves for device '$device'"
    }
    return [kit leaves $device]
}

proc stenmag::unique {list} {
    set seen {}
    foreach one $list {
        if {$one ni $seen} {
            lappend seen $one
        }
    }
    return $seen
}

# CONTACTS
# Place the items from x and list the contacts as dicts of x, side, net, y (in the leaf, after any flip)
# and kind. A port below the leaf's centre line leaves downwards, one above it upwards.
proc stenmag::band_contacts {items x} {
    set placed {}
    set contacts [dict create]
    foreach item $items {
        dict set item x $x
        if {[dict get $item kind] ne "space"} {
            set height [dict get $item height]
            dict for {port places} [dict get $item ports] {
                if {![dict exists $item nets $port]} {
                    error "stenmag: leaf [dict get $item name] has a port $port that the band does not connect"
                }
                set net [dict get $item nets $port]
                foreach place $places {
                    lassign $place px py
                    if {[dict get $item flip]} {
                        set py [expr {$height - $py}]
                    }
                    set side [expr {2 * $py < $height ? "below" : "above"}]
                    incr py [raise_of $item]
                    set column [expr {$x + $px}]
                    set key $column,$side
                    if {[dict exists $contacts $key] && [dict get $contacts $key net] ne $net} {
                        error "stenmag: nets [dict get $contacts $key net] and $net meet at x [um $column] um $side the leaves"
                    }
                    dict set contacts $key [dict create x $column side $side net $net y $py kind [dict get $item kind]]
                }
            }
        }
        lappend placed $item
        incr x [dict get $item width]
    }
    return [list $placed [dict values $contacts]]
}

# LEFT EDGE
# Segments are dicts of net, lo, hi and points (the x of each via on the segment), and filler 1 for a
# segment that may wait. Tracks are filled from the side of the leaves outwards, each with the segments
# that start furthest left and clear the one before by a column. Two segments on neighbouring tracks may
# not have vias on the same or neighbouring columns, since the rules dict allows no diagonal via. A track
# that can take nothing else takes a waiting segment, such as a body track with vias only at the row ends,
# so that it parts two crowded tracks; failing that it stays empty. Waiting segments left at the end are
# packed last. Returns the tracks as lists of nets, {} for an empty track.
proc stenmag::pack_tracks {segments step} {
    foreach segment $segments {
        foreach key {net lo hi points} {
            if {![dict exists $segment $key]} {
                error "stenmag: a track segment has no $key"
            }
        }
        if {![string is integer -strict [dict get $segment lo]] || ![string is integer -strict [dict get $segment hi]]
                || [dict get $segment lo] > [dict get $segment hi]} {
            error "stenmag: segment of [dict get $segment net] runs from '[dict get $segment lo]' to '[dict get $segment hi]'"
        }
        foreach point [dict get $segment points] {
            if {![string is integer -strict $point] || $point < [dict get $segment lo] || $point > [dict get $segment hi]} {
                error "stenmag: segment of [dict get $segment net] has a via at '$point' outside its span"
            }
        }
    }
    set order [list apply {{a b} {
        foreach key {lo hi} {
            set d [expr {[dict get $a $key] - [dict get $b $key]}]
            if {$d} {
                return $d
            }
        }
        return [string compare [dict get $a net] [dict get $b net]]
    }}]
    set left {}
    set waiting {}
    foreach segment [lsort -command $order $segments] {
        if {[dict exists $segment filler] && [dict get $segment filler]} {
            lappend waiting $segment
        } else {
            lappend left $segment
        }
    }
    set tracks {}
    set below {}
    while {[llength $left] || [llength $waiting]} {
        lassign [fill_track $left $below $step] taken points left
        if {$taken eq {}} {
            lassign [fill_track $waiting $below $step] taken points waiting
        }
        if {$taken eq {} && ![llength $left]} {
            if {$below eq {}} {
                error "stenmag: segments [join [lmap one $waiting {dict get $one net}] {, }] fit no track"
            }
        }
        lappend tracks $taken
        set below $points
    }
    return $tracks
}

proc stenmag::track_points {segments nets} {
    set points {}
    foreach segment $segments {
        if {[dict get $segment net] in $nets} {
            lappend points {*}[dict get $segment points]
        }
    }
    return $points
}

proc stenmag::clash {a b step} {
    foreach x $a {
        foreach y $b {
            if {abs($x - $y) <= $step} {
                return 1
            }
        }
    }
    return 0
}

# One track from the candidates in order: the nets taken, their vias, and the candidates left
proc stenmag::fill_track {candidates below step} {
    set taken {}
    set rest {}
    set reach {}
    set points {}
    foreach segment $candidates {
        set fits [expr {$reach eq {} || [dict get $segment lo] >= $reach + $step}]
        if {$fits && ![clash [dict get $segment points] $below $step]} {
            lappend taken [dict get $segment net]
            set reach [dict get $segment hi]
            lappend points {*}[dict get $segment points]
        } else {
            lappend rest $segment
        }
    }
    return [list $taken $points $rest]
}

# STRAPS
# A net needs a met2 strap when it is a port or has more than one segment. Matched pairs take columns
# mirrored about the row's centre. Each net takes the free column that lengthens its segments least,
# then one with the fewest contacts of other nets on it and beside it, then the one nearest the centre.
proc stenmag::strap_columns {first last segments needs contacts matched} {
    set px [pitch x]
    set sum [expr {$first + $last}]
    set busy [dict create]
    foreach contact $contacts {
        dict lappend busy [expr {[dict get $contact x] / $px}] [dict get $contact net]
    }
    set cost [list apply {{segments px net c} {
        set total 0
        foreach segment $segments {
            if {[dict get $segment net] ne $net} {
                continue
            }
            set x [expr {$c * $px}]
            incr total [expr {max(0, [dict get $segment lo] - $x) + max(0, $x - [dict get $segment hi])}]
        }
        return $total
    }} $segments $px]
    set others [list apply {{busy net c} {
        set count 0
        foreach near [list [expr {$c - 1}] $c [expr {$c + 1}]] {
            if {[dict exists $busy $near]} {
                foreach one [dict get $busy $near] {
                    if {$one ne $net} {
                        incr count
                    }
                }
            }
        }
        return $count
    }} $busy]
    set columns [dict create]
    set used {}

    # MATCHED PAIRS
    foreach pair $matched {
        lassign $pair a b
        if {$a ni $needs || $b ni $needs} {
            continue
        }
        set best {}
        for {set c $first} {$c <= $last} {incr c} {
            set m [expr {$sum - $c}]
            if {$c == $m || $c in $used || $m in $used || $m < $first || $m > $last} {
                continue
            }
            set score [list [expr {[{*}$cost $a $c] + [{*}$cost $b $m]}] \
                           [expr {[{*}$others $a $c] + [{*}$others $b $m]}] [expr {abs(2 * $c - $sum)}] $c]
            if {$best eq {} || [score_less $score $best]} {
                set best $score
            }
        }
        if {$best eq {}} {
            error "stenmag: no mirrored pair of met2 columns left for $a and $b"
        }
        set c [lindex $best end]
        dict set columns $a [expr {$c * $px}]
        dict set columns $b [expr {($sum - $c) * $px}]
        lappend used $c [expr {$sum - $c}]
    }

    # OTHER NETS
    foreach net $needs {
        if {[dict exists $columns $net]} {
            continue
        }
        set best {}
        for {set c $first} {$c <= $last} {incr c} {
            if {$c in $used} {
                continue
            }
            set score [list [{*}$cost $net $c] [{*}$others $net $c] [expr {abs(2 * $c - $sum)}] $c]
            if {$best eq {} || [score_less $score $best]} {
                set best $score
            }
        }
        if {$best eq {}} {
            error "stenmag: no met2 column left for $net"
        }
        dict set columns $net [expr {[lindex $best end] * $px}]
        lappend used [lindex $best end]
    }
    return $columns
}

# Segments that reach their net's strap column. The body track below a ringed band runs the full width to
# the ring's tie tiles at both ends; it shares its track with nothing, so it waits to part two crowded tracks.
proc stenmag::strapped {segments columns bands ring width} {
    set px [pitch x]
    return [lmap segment $segments {
        set net [dict get $segment net]
        if {[dict exists $columns $net]} {
            set x [dict get $columns $net]
            dict set segment lo [expr {min([dict get $segment lo], $x)}]
            dict set segment hi [expr {max([dict get $segment hi], $x)}]
            dict set segment points [lsort -integer -unique [concat [dict get $segment points] $x]]
        }
        set band [lindex $bands [dict get $segment band]]
        if {$net eq [dict get $band body] && $ring ne "none" && [dict get $segment side] eq "below"} {
            dict set segment filler 1
            dict set segment lo 0
            dict set segment hi $width
            dict set segment points [lsort -integer -unique [concat [dict get $segment points] \
                [expr {$px / 2}] [expr {$width - $px / 2}]]]
        }
        set segment
    }]
}

proc stenmag::score_less {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

# LAYOUT
# bands, bottom to top: dicts of device, body and items. matched: net pairs on mirrored straps.
# roles: port -> {direction use} where the default would be wrong. Returns the plan that draw_layout
# paints: leaves, li1, mcon, met1, via1, met2, pins, wells, the ring and the outline, in db units.
proc stenmag::band_layout {who bands ports matched roles ring} {
    # A crowded row may come out smaller with a free column or two at its right end, for straps.
    set best {}
    foreach extra {0 1 2} {
        set plan [band_plan $who $bands $ports $matched $roles $ring $extra]
        set area [expr {[dict get $plan width] * [dict get $plan height]}]
        if {$best eq {} || $area < [lindex $best 0]} {
            set best [list $area $plan]
        }
    }
    return [lindex $best 1]
}

proc stenmag::band_plan {who bands ports matched roles ring extra} {
    set px [pitch x]
    set py [pitch y]
    set half [expr {[db [rule mcon size]] / 2}]
    set ring_x [expr {$ring eq "none" ? 0 : $px}]
    set ring_y [expr {$ring eq "none" ? 0 : $py}]
    if {$bands eq {}} {
        error "$who: no band to lay out"
    }

    # WIDTH AND CONTACTS
    set row_width 0
    set laid {}
    foreach band $bands {
        foreach key {device body items} {
            if {![dict exists $band $key]} {
                error "$who: a band has no $key"
            }
        }
        lassign [band_contacts [dict get $band items] $ring_x] placed contacts
        set band_width 0
        set height 0
        foreach item $placed {
            incr band_width [dict get $item width]
            if {[dict get $item kind] ne "space"} {
                set height [expr {max($height, [raise_of $item] + [dict get $item height])}]
            }
        }
        set taps [llength [lsearch -all -exact [lmap item $placed {dict get $item kind}] tap]]
        if {$ring eq "none" && $taps * [db [rule tap distance]] < $band_width} {
            error "$who: a row of [um $band_width] um needs ring p or n; taps stand only at the row ends"
        }
        set row_width [expr {max($row_width, $band_width)}]
        set insets [lmap item $placed {
            expr {[dict get $item kind] in {space tap} ? [continue] : [dict get $item inset]}
        }]
        dict set band inset [expr {[llength $insets] ? [tcl::mathfunc::min {*}$insets] : 0}]
        dict set band placed $placed
        dict set band contacts $contacts
        dict set band height $height
        lappend laid $band
    }
    set width [expr {$row_width + 2 * $ring_x}]

    # LONE CONTACTS
    # A net that is no port and meets the routing at one contact only is joined by the shared diffusion
    # alone, as the inner nodes of a series stack are. It gets no wire, since a lone mcon pad is below
    # met1's least area.
    set seen [dict create]
    foreach band $laid {
        foreach contact [dict get $band contacts] {
            dict incr seen [dict get $contact net]
        }
    }
    set laid [lmap band $laid {
        dict set band contacts [lmap contact [dict get $band contacts] {
            set net [dict get $contact net]
            expr {$net ni $ports && [dict get $seen $net] == 1 ? [continue] : $contact}
        }]
        set band
    }]

    # LI1 BRIDGES
    # Where a net has a contact above the lower band and one below the upper band on the same column, li1
    # runs straight across the tracks between them and joins the two. A net whose only contacts there are
    # that pair needs no track for them; a port keeps its contact on the upper band's track, where its
    # strap lands. A net with more contacts keeps its tracks and the bridge joins them.
    set joints {}
    for {set index 0} {$index < [llength $laid] - 1} {incr index} {
        set lower [dict create]
        set upper [dict create]
        foreach contact [dict get [lindex $laid $index] contacts] {
            if {[dict get $contact side] eq "above"} {
                dict lappend lower [dict get $contact net] [dict get $contact x]
            }
        }
        foreach contact [dict get [lindex $laid $index+1] contacts] {
            if {[dict get $contact side] eq "below"} {
                dict lappend upper [dict get $contact net] [dict get $contact x]
            }
        }
        dict for {net xs} $lower {
            if {![dict exists $upper $net]} {
                continue
            }
            set common [lmap x $xs {expr {$x in [dict get $upper $net] ? $x : [continue]}}]
            if {$common eq {}} {
                continue
            }
            set x [tcl::mathfunc::min {*}$common]
            set alone [expr {[llength $xs] == 1 && [llength [dict get $upper $net]] == 1}]
            lappend joints [list $index $net $x]
            foreach band [list $index [expr {$index + 1}]] side {above below} {
                set marked {}
                foreach contact [dict get [lindex $laid $band] contacts] {
                    if {[dict get $contact net] eq $net && [dict get $contact side] eq $side && [dict get $contact x] == $x} {
                        dict set contact bridge [expr {$alone && !($side eq "below" && $net in $ports) ? "bridged" : "kept"}]
                    }
                    lappend marked $contact
                }
                lset laid $band [dict replace [lindex $laid $band] contacts $marked]
            }
        }
    }

    # SEGMENTS BEFORE STRAPS
    set segments {}
    set index 0
    foreach band $laid {
        foreach side {below above} {
            set spans [dict create]
            foreach contact [dict get $band contacts] {
                if {[dict exists $contact bridge] && [dict get $contact bridge] eq "bridged"} {
                    continue
                }
                if {[dict get $contact side] eq $side} {
                    dict lappend spans [dict get $contact net] [dict get $contact x]
                }
            }
            dict for {net xs} $spans {
                lappend segments [dict create band $index side $side net $net \
                    lo [tcl::mathfunc::min {*}$xs] hi [tcl::mathfunc::max {*}$xs] points [lsort -integer -unique $xs]]
            }
        }
        incr index
    }

    # STRAPS
    # A net's segments that bridges join count as one piece.
    set pieces [dict create]
    foreach segment $segments {
        dict lappend pieces [dict get $segment net] [list [dict get $segment band] [dict get $segment side]]
    }
    foreach joint $joints {
        lassign $joint index net
        if {[dict exists $pieces $net]} {
            set lower [list $index above]
            set upper [list [expr {$index + 1}] below]
            set list [dict get $pieces $net]
            if {$lower in $list && $upper in $list} {
                dict set pieces $net [lsearch -all -inline -not -exact $list $upper]
            }
        }
    }
    set needs {}
    foreach net [unique [concat $ports [dict keys $pieces]]] {
        if {![dict exists $pieces $net]} {
            error "$who: port $net has no contact"
        }
        if {$net in $ports || [llength [dict get $pieces $net]] > 1} {
            lappend needs $net
        }
    }
    # A row with more straps than inner columns grows at its right end until each strap has one.
    set spare [expr {$row_width / $px - 1 - [llength $needs]}]
    incr row_width [expr {(max(0, -$spare) + $extra) * $px}]
    set width [expr {$row_width + 2 * $ring_x}]
    set all_contacts [concat {*}[lmap band $laid {dict get $band contacts}]]
    set first_column [expr {$ring_x / $px + 1}]
    set last_column [expr {($ring_x + $row_width) / $px - 1}]
    set columns [strap_columns $first_column $last_column $segments $needs $all_contacts $matched]
    set plain $segments
    set segments [strapped $plain $columns $laid $ring $width]

    # STRAP SEARCH
    # Moves that lower the cell are kept: a strap to a free column, two straps swapped, or a
    # matched pair to another mirrored pair. Passes are counted, so the search always ends the same way.
    set fewest [lindex [stack_rows $laid $segments $ring_y] 0]
    set paired [concat {*}$matched]
    set sum [expr {$first_column + $last_column}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set better 0
        set trials {}
        set nets [dict keys $columns]
        set taken [lmap net $nets {expr {[dict get $columns $net] / $px}}]
        foreach net $nets {
            set c [expr {[dict get $columns $net] / $px}]
            if {$net in $paired} {
                set pair [lsearch -inline $matched "*$net*"]
                if {$net ne [lindex $pair 0]} {
                    continue
                }
                set other [lindex $pair 1]
                for {set d $first_column} {$d <= $last_column} {incr d} {
                    set m [expr {$sum - $d}]
                    if {$d != $m && $d ni $taken && $m ni $taken && $m >= $first_column && $m <= $last_column} {
                        lappend trials [dict replace $columns $net [expr {$d * $px}] $other [expr {$m * $px}]]
                    }
                }
                continue
            }
            for {set d $first_column} {$d <= $last_column} {incr d} {
                if {$d ni $taken} {
                    lappend trials [dict replace $columns $net [expr {$d * $px}]]
                }
            }
            foreach other $nets {
                if {$other ne $net && $other ni $paired && [string compare $net $other] < 0} {
                    lappend trials [dict replace $columns $net [dict get $columns $other] $other [dict get $columns $net]]
                }
            }
        }
        foreach trial $trials {
            set tried [strapped $plain $trial $laid $ring $width]
            set count [lindex [stack_rows $laid $tried $ring_y] 0]
            if {$count < $fewest} {
                set fewest $count
                set columns $trial
                set segments $tried
                set better 1
            }
        }
        if {!$better} {
            break
        }
    }

    lassign [stack_rows $laid $segments $ring_y] height laid track_of
    set plan [dict create leaves {} li1 {} mcon {} met1 {} via1 {} met2 {} pins {} wells {} ties {}]
    set rows_of [dict create]

    # LEAVES, LI1 AND MCONS
    set index 0
    foreach band $laid {
        set leaf_y [dict get $band leaf_y]
        set lowest [dict get $band first]
        set n 0
        foreach item [dict get $band placed] {
            incr n
            if {[dict get $item kind] ne "space"} {
                dict lappend plan leaves [list [dict get $item name] r[expr {$index + 1}]_${n}_[dict get $item label] \
                    [dict get $item x] [expr {$leaf_y + [raise_of $item]}] [dict get $item flip] [dict get $item height]]
            }
        }
        foreach contact [dict get $band contacts] {
            set x [dict get $contact x]
            set at [expr {$leaf_y + [dict get $contact y]}]
            if {[dict exists $contact bridge] && [dict get $contact side] eq "above"} {
                set upper [lindex $laid $index+1]
                foreach other [dict get $upper contacts] {
                    if {[dict exists $other bridge] && [dict get $other x] == $x && [dict get $other side] eq "below"} {
                        dict lappend plan li1 [list $x $at [expr {[dict get $upper leaf_y] + [dict get $other y]}]]
                    }
                }
            }
            if {[dict exists $contact bridge] && [dict get $contact bridge] eq "bridged"} {
                continue
            }
            set side [dict get $contact side]
            set net [dict get $contact net]
            set track [dict get $track_of $index,$side,$net]
            # Unit wires below all reach the lowest track, and a matched net's wires above reach its
            # partner's track where that is further out, so that matched devices see the same li1.
            if {$side eq "below"} {
                set end [expr {[dict get $contact kind] eq "unit" ? $lowest : $track}]
                dict lappend plan li1 [list $x [expr {min($at, $end - $half)}] [expr {max($at, $track + $half)}]]
            } else {
                set end $track
                foreach pair $matched {
                    if {$net in $pair} {
                        foreach other $pair {
                            if {[dict exists $track_of $index,above,$other]} {
                                set end [expr {max($end, [dict get $track_of $index,above,$other])}]
                            }
                        }
                    }
                }
                dict lappend plan li1 [list $x [expr {min($at, $track - $half)}] [expr {max($at, $end + $half)}]]
            }
            dict lappend plan mcon [list $x $track]
        }

        # MET1 AND VIA1
        foreach side {below above} {
            foreach segment [dict get $band segments $side] {
                set net [dict get $segment net]
                set track [dict get $track_of $index,$side,$net]
                dict lappend plan met1 [list $track [dict get $segment lo] [dict get $segment hi] $net]
                if {[dict exists $columns $net]} {
                    dict lappend plan via1 [list [dict get $columns $net] $track]
                    dict lappend rows_of $net $track
                }
                if {$ring ne "none" && $side eq "below" && $net eq [dict get $band body]} {
                    dict lappend plan ties $track
                }
            }
        }

        # WELL
        # A p band right above another shares its well, since the free track between them is narrower
        # than the well spacing.
        if {[dict get $band device] eq "pfet_01v8"} {
            set bottom [expr {[dict get $band first] - $py / 2}]
            if {$index > 0 && [dict get [lindex $laid $index-1] device] eq "pfet_01v8"} {
                set bottom [expr {[dict get [lindex $laid $index-1] last] + $py / 2}]
            }
            if {$ring eq "n"} {
                dict lappend plan wells [list 0 0 $width $height]
            } else {
                dict lappend plan wells [list 0 $bottom $width [expr {[dict get $band last] + $py / 2}]]
            }
        }
        incr index
    }

    # MET2 STRAPS AND PINS
    set strap_end [expr {[db [rule via1 size]] / 2 + [db [lindex [rule via1 enclosure above] 1]]}]
    # A matched pair's straps both start at the lower of their lowest vias.
    dict for {net column} $columns {
        set rows [lsort -integer [dict get $rows_of $net]]
        set bottom [lindex $rows 0]
        foreach pair $matched {
            if {$net in $pair} {
                foreach other $pair {
                    if {[dict exists $rows_of $other]} {
                        set bottom [expr {min($bottom, [tcl::mathfunc::min {*}[dict get $rows_of $other]])}]
                    }
                }
            }
        }
        set top [expr {$net in $ports ? $height : [lindex $rows end] + $strap_end}]
        dict lappend plan met2 [list $column [expr {$bottom - $strap_end}] $top]
    }
    set index 0
    foreach port $ports {
        incr index
        if {[dict exists $roles $port]} {
            lassign [dict get $roles $port] direction use
        } else {
            lassign [port_role $laid $port] direction use
        }
        dict lappend plan pins [list $port $index [dict get $columns $port] $direction $use]
    }
    dict set plan width $width
    dict set plan height $height
    dict set plan ring $ring
    return $plan
}

# TRACKS AND ROWS
# Track 0 of each side lies inset tracks inside the leaves' edge, where the leaves carry li1 far enough
# for an mcon. Neighbouring bands' outermost tracks lie next to each other, or one free track apart
# where their vias would clash. Returns the cell height, the bands with their rows, and each track's y.
proc stenmag::stack_rows {bands segments ring_y} {
    set px [pitch x]
    set py [pitch y]
    set floor $ring_y
    set y [expr {$ring_y + $py}]
    set track_of [dict create]
    set index 0
    foreach band $bands {
        foreach side {below above} {
            set mine {}
            foreach segment $segments {
                if {[dict get $segment band] == $index && [dict get $segment side] eq $side} {
                    lappend mine $segment
                }
            }
            dict set band tracks $side [pack_tracks $mine $px]
            dict set band segments $side $mine
        }
        set below [dict get $band tracks below]
        set above [dict get $band tracks above]
        set inset [dict get $band inset]
        if {$index > 0} {
            set previous [lindex $bands $index-1]
            if {![llength $below] || ![llength [dict get $previous tracks above]]
                    || [clash [track_points [dict get $band segments below] [lindex $below end]] \
                            [track_points [dict get $previous segments above] [lindex [dict get $previous tracks above] end]] $px]} {
                incr y $py
            }
        }
        set leaf_y [expr {max($floor, $y + ([llength $below] - 1 - $inset) * $py)}]
        foreach nets $below k [range [llength $below]] {
            foreach net $nets {
                dict set track_of $index,below,$net [expr {$leaf_y + ($inset - $k) * $py}]
            }
        }
        set top [expr {$leaf_y + [dict get $band height]}]
        set last $top
        foreach nets $above k [range [llength $above]] {
            foreach net $nets {
                dict set track_of $index,above,$net [expr {$top + ($k - $inset) * $py}]
            }
            set last [expr {max($top, $top + ($k - $inset) * $py)}]
        }
        dict set band leaf_y $leaf_y
        dict set band first [expr {[llength $below] ? $leaf_y + ($inset - [llength $below] + 1) * $py : $leaf_y}]
        dict set band last $last
        lset bands $index $band
        set floor [expr {$last + $py}]
        set y $floor
        incr index
    }
    set height [expr {[dict get [lindex $bands end] last] + $py + $ring_y}]
    return [list $height $bands $track_of]
}

# Gate nets are inputs and drain nets outputs; a net that is both, or a source, is inout; bodies are supplies
proc stenmag::port_role {bands net} {
    set gate 0
    set drain 0
    set source 0
    foreach band $bands {
        if {$net eq [dict get $band body]} {
            return [list inout [dict get [leaves_of [dict get $band device]] use]]
        }
        foreach item [dict get $band placed] {
            if {[dict get $item kind] eq "space"} {
                continue
            }
            dict for {port value} [dict get $item nets] {
                if {$value ne $net} {
                    continue
                }
                switch -- $port {
                    G {set gate 1}
                    D {set drain 1}
                    S {set source 1}
                }
            }
        }
    }
    if {$gate && !$drain && !$source} {
        return {input signal}
    }
    if {$drain && !$gate && !$source} {
        return {output signal}
    }
    return {inout signal}
}
