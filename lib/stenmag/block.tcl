# CELLS
# A built cell as the block sees it: its outline, its pins, its wells, and its n diffusion and p taps as
# {space x1 y1 x2 y2} with the space that a foreign well must keep. Wells and diffusion are read through
# the leaves, since a ring's leaves carry their well past the outline.
proc stenmag::block_cell {path} {
    set well_clear [kit well_clear]
    set cell [mag_read $path]
    set well [kit magic layers nwell]
    set shapes [cell_shapes $path $cell [concat $well [dict keys $well_clear]]]
    set clear {}
    dict for {type space} $well_clear {
        if {[dict exists $shapes $type]} {
            foreach rect [dict get $shapes $type] {
                lappend clear [list [db $space] {*}$rect]
            }
        }
    }

    # Each joined well counts as its bounding box, so that no filling starts inside the cell.
    set rects [expr {[dict exists $shapes $well] ? [dict get $shapes $well] : {}}]
    set boxes [dict create]
    foreach rect $rects piece [well_pieces $rects] {
        if {[dict exists $boxes $piece]} {
            lassign [dict get $boxes $piece] a b c d
            lassign $rect x1 y1 x2 y2
            set rect [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
        dict set boxes $piece $rect
    }
    return [dict create bbox [mag_bbox $cell] pins [cell_pins $path $cell] wells [dict values $boxes] clear $clear]
}

# A pin is the met2 label's strap: its column, the extent of the met2 and via1 rects that join the
# label's rect along that column, since Magic breaks a strap at every via1 pad, the via1 centres on it,
# and the floor down to which its column is free of other met2, so that a branch may run the strap on
# down to its via2. Returns name -> {x low high vias floor}.
proc stenmag::cell_pins {path cell} {
    set layers [dict get $cell layers]
    set met2 [kit magic layers met2]
    set via1 [kit magic layers via1]
    set cuts [expr {[dict exists $layers $via1] ? [dict get $layers $via1] : {}}]
    set strap $cuts
    if {[dict exists $layers $met2]} {
        lappend strap {*}[dict get $layers $met2]
    }
    set all [concat {*}[dict values [cell_shapes $path $cell [list $met2 $via1]]]]
    lassign [pad_reach via2 below] across
    set clearance [expr {$across + [db [rule met2 space]]}]
    set bottom [lindex [mag_bbox $cell] 1]
    set pins [dict create]
    foreach label [dict get $cell labels] {
        lassign $label layer x1 y1 x2 y2 text
        if {$layer ne $met2} {
            continue
        }
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {($y1 + $y2) / 2}]
        set low {}
        foreach rect $strap {
            lassign $rect a b c d
            if {$a < $x && $x < $c && $b <= $y && $y <= $d} {
                lassign [list $b $d] low high
            }
        }
        if {$low eq {}} {
            continue
        }
        set grown 1
        while {$grown} {
            set grown 0
            foreach rect $strap {
                lassign $rect a b c d
                if {$a < $x && $x < $c && $b <= $high && $d >= $low && ($b < $low || $d > $high)} {
                    set low [expr {min($low, $b)}]
                    set high [expr {max($high, $d)}]
                    set grown 1
                }
            }
        }

        # Magic may split one via1 into touching rects.
        set spans {}
        foreach rect $cuts {
            lassign $rect a b c d
            if {$a < $x && $x < $c && $b >= $low && $d <= $high} {
                lappend spans [list $b $d]
            }
        }
        set vias {}
        set open {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span b d
            if {$open ne {} && $b <= [lindex $open 1]} {
                lset open 1 [expr {max([lindex $open 1], $d)}]
                continue
            }
            if {$open ne {}} {
                lappend vias [expr {([lindex $open 0] + [lindex $open 1]) / 2}]
            }
            set open $span
        }
        if {$open ne {}} {
            lappend vias [expr {([lindex $open 0] + [lindex $open 1]) / 2}]
        }
        set floor $bottom
        foreach rect $all {
            lassign $rect a b c d
            if {$a < $x + $clearance && $x - $clearance < $c && $d <= $low} {
                set floor [expr {max($floor, $d + [db [rule met2 space]])}]
            }
        }
        dict set pins $text [list $x $low $high $vias $floor]
    }
    return $pins
}

# A component number for each rect; rects join where they overlap or share an edge of some length
proc stenmag::well_pieces {rects} {
    set parent [range [llength $rects]]
    set find {{parent i} {
        while {[lindex $parent $i] != $i} {
            set i [lindex $parent $i]
        }
        return $i
    }}
    for {set i 0} {$i < [llength $rects]} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < [llength $rects]} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$dx >= 0 && $dy >= 0 && $dx + $dy > 0} {
                lset parent [apply $find $parent $j] [apply $find $parent $i]
            }
        }
    }
    return [lmap i [range [llength $rects]] {apply $find $parent $i}]
}

# The rects of the given types in the cell and its subcells, as type -> rects. A subcell is read from
# its use's folder, taken from the cell's folder when relative, or else from the kit's leaves.
proc stenmag::cell_shapes {path cell types} {
    set shapes [dict filter [dict get $cell layers] script {type rects} {expr {$type in $types}}]
    dict for {instance use} [dict get $cell uses] {
        set name [dict get $use cell]
        set file [file join [file dirname $path] [dict get $use folder] $name.mag]
        if {![file exists $file]} {
            set file [leaf_path $name]
        }
        lassign [dict get $use transform] a b c d e f
        dict for {type rects} [cell_shapes $file [mag_read $file] $types] {
            foreach rect $rects {
                lassign $rect x1 y1 x2 y2
                set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
                set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
                dict lappend shapes $type [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                               [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
            }
        }
    }
    return $shapes
}

# LAYOUT
# A block places built primitives in rows and joins their pins over the cells. Each pin gets a met3
# branch on a horizontal track that crosses its met2 strap, and each net one met4 trunk on a vertical
# track that all its branches reach. The rows run bottom to top, each a list of {instance cell}. cells
# maps each cell to its block_cell dict, nets maps each net to a list of {instance pin}, and ports is a
# list of {net direction use}. Returns the plan that draw_block paints, in db units from the block's
# origin: cells, well fillings, met2 below straps, met3, met4, via2, via3, notch fillings, pins and the
# outline.
proc stenmag::block_layout {who rows cells nets ports} {
    set placed [block_place $who $rows $cells]
    set width [dict get $placed width]
    set height [dict get $placed height]
    set instances [dict get $placed instances]
    set roles [block_ports $who $nets $ports]
    set branches [block_branches $who $instances $cells $nets $roles]
    set columns [trunk_columns $who $branches $roles $width $height]
    set tracks [pack_branches $who $branches $columns]

    set m3 [track_pitch met3]
    set plan [dict create cells {} met2 {} met3 {} met4 {} via2 {} via3 {} fills {} pins {} width $width height $height]
    dict for {instance at} $instances {
        dict lappend plan cells [list $instance [dict get $at cell] [dict get $at x] [dict get $at y]]
    }
    dict set plan wells [well_bridges $who $instances $cells]

    # BRANCHES
    set levels [dict create]
    set pads [dict create]
    foreach branch $branches {
        set net [dict get $branch net]
        set x [dict get $branch x]
        set trunk [dict get $columns $net]
        set y [expr {[dict get $tracks [dict get $branch instance],[dict get $branch pin]] * $m3}]
        dict lappend plan met3 [list $y [expr {min($x, $trunk)}] [expr {max($x, $trunk)}] $net]
        dict lappend plan via2 [list $x $y]
        dict lappend plan via3 [list $trunk $y]
        if {$y < [dict get $branch low]} {
            dict lappend plan met2 [list $x $y [dict get $branch low]]
        }
        dict lappend levels $net $y
        dict lappend pads $y [pad_span via2 above $x] [pad_span via3 below $trunk]
        set strap [lmap via [dict get $branch vias] {pad_span via1 above $via}]
        lappend strap [pad_span via2 below $y]
        foreach fill [notch_fills met2 $strap] {
            lassign $fill low high half
            dict lappend plan fills [list met2 [expr {$x - $half}] $low [expr {$x + $half}] $high]
        }
    }
    dict for {y list} $pads {
        foreach fill [notch_fills met3 [lsort -unique $list]] {
            lassign $fill low high half
            dict lappend plan fills [list met3 $low [expr {$y - $half}] $high [expr {$y + $half}]]
        }
    }

    # TRUNKS
    # A trunk spans at least one met3 pitch, which keeps met4 above its minimum area (m4.4a). A short
    # trunk runs on upwards, or downwards from the top edge for a port.
    dict for {net ys} $levels {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[dict exists $roles $net]} {
            set high $height
            set low [expr {min($low, $high - $m3)}]
        }
        set high [expr {max($high, $low + $m3)}]
        dict lappend plan met4 [list [dict get $columns $net] $low $high $net]
    }
    dict set plan via3 [lsort -unique [dict get $plan via3]]

    # PINS
    set index 0
    foreach port $ports {
        lassign $port net direction use
        dict lappend plan pins [list $net [incr index] [dict get $columns $net] $direction $use]
    }
    return $plan
}

# Half of a via's pad on the layer of that side, across and along the layer's direction
proc stenmag::pad_reach {kind side} {
    lassign [rule $kind enclosure $side] around along
    set half [expr {[db [rule $kind size]] / 2}]
    return [list [expr {$half + [db $around]}] [expr {$half + [db $along]}]]
}

# A via's pad on the layer of that side, centred at a place along the layer's wire: {low high half}
proc stenmag::pad_span {kind side at} {
    lassign [pad_reach $kind $side] across along
    return [list [expr {$at - $along}] [expr {$at + $along}] $across]
}

# NOTCHES
# Pads on one wire that stand closer than the layer's space leave a notch on each side of the wire
# between them, which Magic counts as a spacing error, so the gap is filled to the narrower pad's width.
# pads: lists of {low high half} along the wire. Returns the fills in the same form.
proc stenmag::notch_fills {layer pads} {
    set space [db [rule $layer space]]
    set fills {}
    set reach {}
    foreach pad [lsort -integer -index 0 $pads] {
        lassign $pad low high half
        if {$reach ne {}} {
            lassign $reach end end_half
            if {$low > $end && $low - $end < $space} {
                lappend fills [list $end $low [expr {min($half, $end_half)}]]
            }
            if {$high <= $end} {
                continue
            }
        }
        set reach [list $high $half]
    }
    return $fills
}

# PLACEMENT
# Neighbours in a row, and rows, stand one step apart, since shapes such as a switch row's last
# diffusion reach past an outline. They move apart a step at a time while a well of one comes nearer
# the other's n diffusion or p taps than the well rules allow, as a ring's well does above a p ring.
# They do so too while a well comes within the well spacing of the other's well without facing it
# along the well width, since two such wells cannot be joined. Returns the instances as
# instance -> {cell x y} and the outline.
proc stenmag::block_place {who rows cells} {
    set px [pitch x]
    set py [pitch y]
    if {![llength $rows]} {
        error "$who: no row to place"
    }
    set instances [dict create]
    set width 0
    set y 0
    set below {}
    foreach row $rows {
        if {![llength $row]} {
            error "$who: a row places nothing"
        }
        set x 0
        set top 0
        set placed {}
        foreach pair $row {
            if {[llength $pair] != 2} {
                error "$who: '$pair' is not an instance and a cell"
            }
            lassign $pair instance cell
            if {[dict exists $instances $instance]} {
                error "$who: instance $instance is placed twice"
            }
            if {![dict exists $cells $cell]} {
                error "$who: instance $instance is a $cell, which is not a built cell"
            }
            lassign [dict get $cells $cell bbox] x1 y1 x2 y2
            if {($x2 - $x1) % $px || ($y2 - $y1) % $py} {
                error "$who: cell $cell is not a whole number of steps"
            }
            if {$placed ne {}} {
                lassign [lindex $placed end] left left_x left_y
                while {[too_near [dict get $cells $left] $left_x $left_y [dict get $cells $cell] [expr {$x - $x1}] [expr {-$y1}]]} {
                    incr x $px
                }
            }
            lappend placed [list $cell [expr {$x - $x1}] [expr {-$y1}] $instance]
            incr x [expr {$x2 - $x1 + $px}]
            set top [expr {max($top, $y2 - $y1)}]
        }
        if {$below ne {}} {
            while {1} {
                set near 0
                foreach lower $below {
                    lassign $lower low_cell low_x low_y
                    foreach upper $placed {
                        lassign $upper up_cell up_x up_y
                        if {[too_near [dict get $cells $low_cell] $low_x $low_y [dict get $cells $up_cell] $up_x [expr {$y + $up_y}]]} {
                            set near 1
                        }
                    }
                }
                if {!$near} {
                    break
                }
                incr y $py
            }
        }
        set below {}
        foreach one $placed {
            lassign $one cell dx dy instance
            dict set instances $instance [dict create cell $cell x $dx y [expr {$y + $dy}]]
            lappend below [list $cell $dx [expr {$y + $dy}]]
        }
        set width [expr {max($width, $x)}]
        incr y [expr {$top + $py}]
    }
    return [dict create instances $instances width $width height $y]
}

# Whether two cells, placed at their offsets, stand too near for their wells
proc stenmag::too_near {a ax ay b bx by} {
    set space [db [rule nwell space]]
    set width [db [rule nwell width]]
    set dx [expr {$bx - $ax}]
    set dy [expr {$by - $ay}]

    # Gaps between the wells on each axis, or less than 0 where they share a span
    foreach well [dict get $a wells] {
        lassign $well x1 y1 x2 y2
        foreach other [dict get $b wells] {
            lassign $other u1 v1 u2 v2
            set gx [expr {max($u1 + $dx - $x2, $x1 - $u2 - $dx)}]
            set gy [expr {max($v1 + $dy - $y2, $y1 - $v2 - $dy)}]
            if {$gx >= $space || $gy >= $space || ($gx < 0 && $gy < 0)} {
                continue
            }
            if {($gx >= 0 && $gy >= 0) || -min($gx, $gy) < $width} {
                return 1
            }
        }
    }

    # Wells against diffusion
    foreach one [list $a $b] two [list $b $a] sign {1 -1} {
        foreach well [dict get $one wells] {
            lassign $well x1 y1 x2 y2
            foreach item [dict get $two clear] {
                lassign $item clear u1 v1 u2 v2
                set u1 [expr {$u1 + $sign * $dx}]
                set u2 [expr {$u2 + $sign * $dx}]
                set v1 [expr {$v1 + $sign * $dy}]
                set v2 [expr {$v2 + $sign * $dy}]
                if {max($u1 - $x2, $x1 - $u2) < $clear && max($v1 - $y2, $y1 - $v2) < $clear} {
                    return 1
                }
            }
        }
    }
    return 0
}

# Port net -> {direction use}
proc stenmag::block_ports {who nets ports} {
    if {[catch {dict size $nets}]} {
        error "$who: nets is not a dict"
    }
    set roles [dict create]
    foreach port $ports {
        if {[llength $port] != 3} {
            error "$who: port '$port' is not a net, a direction and a use"
        }
        lassign $port net direction use
        if {$direction ni {input output inout}} {
            error "$who: port $net: direction '$direction' is not one of input, output, inout"
        }
        if {$use ni {signal power ground}} {
            error "$who: port $net: use '$use' is not one of signal, power, ground"
        }
        if {![dict exists $nets $net]} {
            error "$who: port $net is no net"
        }
        if {[dict exists $roles $net]} {
            error "$who: port $net is listed twice"
        }
        dict set roles $net [list $direction $use]
    }
    return $roles
}

# BRANCHES
# One for each pin: its net, instance and pin, its strap's x, lower end and via1 centres, and the first
# and last met3 track where a via2 fits on the strap or below it with its met2 pad.
proc stenmag::block_branches {who instances cells nets roles} {
    set m2 [track_pitch met2]
    set m3 [track_pitch met3]
    lassign [pad_reach via2 below] - reach
    set owner [dict create]
    set branches {}
    dict for {net pins} $nets {
        if {![llength $pins]} {
            error "$who: net $net has no pin"
        }
        if {[llength $pins] == 1 && ![dict exists $roles $net]} {
            error "$who: net $net has one pin and is no port"
        }
        foreach pair $pins {
            if {[llength $pair] != 2} {
                error "$who: net $net: '$pair' is not an instance and a pin"
            }
            lassign $pair instance pin
            if {![dict exists $instances $instance]} {
                error "$who: net $net: instance $instance is not placed"
            }
            set at [dict get $instances $instance]
            set cell [dict get $at cell]
            if {![dict exists $cells $cell pins $pin]} {
                error "$who: net $net: $instance ($cell) has no pin $pin"
            }
            if {[dict exists $owner $instance,$pin]} {
                set other [dict get $owner $instance,$pin]
                if {$other eq $net} {
                    error "$who: net $net names pin $pin of $instance twice"
                }
                error "$who: net $net: pin $pin of $instance is also in net $other"
            }
            dict set owner $instance,$pin $net
            lassign [dict get $cells $cell pins $pin] x low high vias floor
            set dy [dict get $at y]
            set x [expr {[dict get $at x] + $x}]
            if {$x % $m2} {
                error "$who: net $net: pin $pin of $instance lies at x [um $x] um, off the met2 tracks"
            }
            # A strap that reaches its cell's top edge may take a via2 on that edge, its pad reaching into
            # the free step above.
            set edge [expr {$high == [lindex [dict get $cells $cell bbox] 3]}]
            set first [expr {($dy + $floor + $reach + $m3 - 1) / $m3}]
            set last [expr {($dy + $high - ($edge ? 0 : $reach)) / $m3}]
            if {$first > $last} {
                error "$who: net $net: the strap of pin $pin of $instance crosses no met3 track"
            }
            lappend branches [dict create net $net instance $instance pin $pin x $x first $first last $last \
                                  low [expr {$dy + $low}] vias [lmap y $vias {expr {$dy + $y}}]]
        }
    }
    return $branches
}

# TRUNK COLUMNS
# Nets with more pins choose first. Each takes the met4 column that keeps its branches shortest, then
# one beside the fewest trunks that it meets, since their via3s may not stand on neighbouring tracks,
# then the one nearest the middle of its straps. A net reaches from the lowest to the highest track its
# straps cross, or to the top edge for a port. Two nets meet where their reaches leave no free track
# between them, and only nets that do not meet share a column. A trunk never stands over a strap of its
# own net, since a branch of no length would leave its met3 below the minimum area (m3.6). Returns
# net -> x.
proc stenmag::trunk_columns {who branches roles width height} {
    set m3 [track_pitch met3]
    set m4 [track_pitch met4]
    lassign [pad_reach via3 above] pad
    set first [expr {($pad + $m4 - 1) / $m4}]
    set last [expr {($width - $pad) / $m4}]
    set straps [dict create]
    set reach [dict create]
    foreach branch $branches {
        set net [dict get $branch net]
        dict lappend straps $net [dict get $branch x]
        set low [expr {[dict get $branch first] * $m3}]
        set high [expr {[dict get $branch last] * $m3}]
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] was_low was_high
            set low [expr {min($low, $was_low)}]
            set high [expr {max($high, $was_high)}]
        }
        dict set reach $net [list $low $high]
    }
    foreach net [dict keys $roles] {
        lassign [dict get $reach $net] low
        dict set reach $net [list [expr {min($low, $height - $m3)}] $height]
    }
    set order [lsort -command [list apply {{straps a b} {
        set d [expr {[llength [dict get $straps $b]] - [llength [dict get $straps $a]]}]
        return [expr {$d ? $d : [string compare $a $b]}]
    }} $straps] [dict keys $straps]]

    set columns [dict create]
    set taken {}
    foreach net $order {
        set xs [dict get $straps $net]
        set middle [expr {[tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]}]
        lassign [dict get $reach $net] low high
        set best {}
        for {set c $first} {$c <= $last} {incr c} {
            set x [expr {$c * $m4}]
            if {$x in $xs} {
                continue
            }
            set free 1
            set beside 0
            foreach use $taken {
                lassign $use column other_low other_high
                if {$low < $other_high + 2 * $m3 && $other_low < $high + 2 * $m3} {
                    if {$column == $c} {
                        set free 0
                    }
                    if {abs($column - $c) == 1} {
                        incr beside
                    }
                }
            }
            if {!$free} {
                continue
            }
            set length 0
            foreach strap $xs {
                incr length [expr {abs($strap - $x)}]
            }
            set score [list $length $beside [expr {abs(2 * $x - $middle)}] $c]
            if {$best eq {} || [score_less $score $best]} {
                set best $score
            }
        }
        if {$best eq {}} {
            error "$who: net $net: no met4 column left for its trunk"
        }
        set c [lindex $best end]
        dict set columns $net [expr {$c * $m4}]
        lappend taken [list $c $low $high]
    }
    return $columns
}

# MET3 TRACKS
# Branches take tracks in order: those that can take the fewest tracks first, then those of the nets
# with the most pins, then by left edge. Each takes the lowest track of its strap where it fits, and a
# track that its net holds already before any other. On one track every two branches of different nets
# keep the met3 end-to-end space between their via pads. Branches of one net on one track meet at their
# trunk and share its via3. A via2 or via3 may not stand on the same or a neighbouring column of one of
# its kind on the track below or above, since the rules dict allows no diagonal via. Among branches of
# equal rank this is the left-edge packing. A branch that finds no track goes first in the next pass,
# at most once for each branch. Returns instance,pin -> track number.
proc stenmag::pack_branches {who branches columns} {
    set end [db [rule met3 end]]
    lassign [pad_reach via2 above] - pad2
    lassign [pad_reach via3 below] - pad3
    set near2 [expr {[rule via2 diagonal] ? 0 : [track_pitch met2]}]
    set near3 [expr {[rule via3 diagonal] ? 0 : [track_pitch met4]}]
    set count [dict create]
    foreach branch $branches {
        dict incr count [dict get $branch net]
    }
    set order {}
    foreach branch $branches {
        set x [dict get $branch x]
        set trunk [dict get $columns [dict get $branch net]]
        dict set branch trunk $trunk
        dict set branch lo [expr {min($x - $pad2, $trunk - $pad3)}]
        dict set branch hi [expr {max($x + $pad2, $trunk + $pad3)}]
        dict set branch choice [expr {[dict get $branch last] - [dict get $branch first]}]
        dict set branch others [expr {-[dict get $count [dict get $branch net]]}]
        lappend order $branch
    }
    set order [lsort -command [list apply {{a b} {
        foreach key {choice others lo hi net instance pin} {
            set d [expr {$key in {choice others lo hi} ? [dict get $a $key] - [dict get $b $key]
                                                 : [string compare [dict get $a $key] [dict get $b $key]]}]
            if {$d} {
                return $d
            }
        }
        return 0
    }}] $order]

    set pass 0
    while {1} {
        lassign [first_fit $order $end $near2 $near3] tracks failed
        if {$failed eq {}} {
            return $tracks
        }
        if {[incr pass] > [llength $order]} {
            error "$who: net [dict get $failed net]: no met3 track left for pin [dict get $failed pin] of [dict get $failed instance]"
        }
        set order [concat [list $failed] [lsearch -all -inline -not -exact $order $failed]]
    }
}

# One pass of the packing: the tracks, and the first branch that found none, if any
proc stenmag::first_fit {order end near2 near3} {
    set tracks [dict create]
    set taken [dict create]
    foreach branch $order {
        set net [dict get $branch net]
        set x [dict get $branch x]
        set trunk [dict get $branch trunk]
        set lo [dict get $branch lo]
        set hi [dict get $branch hi]
        set found {}
        set mine {}
        set others {}
        for {set k [dict get $branch first]} {$k <= [dict get $branch last]} {incr k} {
            if {[dict exists $taken $k] && [lsearch -index 0 [dict get $taken $k] $net] >= 0} {
                lappend mine $k
            } else {
                lappend others $k
            }
        }
        foreach k [concat $mine $others] {
            set fits 1
            foreach near [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                if {![dict exists $taken $near]} {
                    continue
                }
                foreach other [dict get $taken $near] {
                    lassign $other other_net other_lo other_hi other_x other_trunk
                    if {$near == $k} {
                        if {$other_net ne $net && $lo < $other_hi + $end && $other_lo < $hi + $end} {
                            set fits 0
                        }
                    } elseif {abs($x - $other_x) <= $near2 || abs($trunk - $other_trunk) <= $near3} {
                        set fits 0
                    }
                }
            }
            if {$fits} {
                set found $k
                break
            }
        }
        if {$found eq {}} {
            return [list $tracks $branch]
        }
        dict set tracks [dict get $branch instance],[dict get $branch pin] $found
        dict lappend taken $found [list $net $lo $hi $x $trunk]
    }
    return [list $tracks {}]
}

# WELLS
# Wells of neighbours that face each other closer than the well spacing are joined by filling the gap
# between them. Placement leaves only such pairs, and any other pair of wells closer than the spacing,
# such as two that face each other across a third cell, is refused. Returns the fillings.
proc stenmag::well_bridges {who instances cells} {
    set space [db [rule nwell space]]
    set width [db [rule nwell width]]
    set wells {}
    set outlines {}
    dict for {instance at} $instances {
        set cell [dict get $cells [dict get $at cell]]
        set dx [dict get $at x]
        set dy [dict get $at y]
        lassign [dict get $cell bbox] x1 y1 x2 y2
        lappend outlines [list $instance [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        foreach rect [dict get $cell wells] {
            lassign $rect x1 y1 x2 y2
            lappend wells [list $instance [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
        }
    }
    set fills {}
    for {set i 0} {$i < [llength $wells]} {incr i} {
        lassign [lindex $wells $i] one ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < [llength $wells]} {incr j} {
            lassign [lindex $wells $j] two bx1 by1 bx2 by2
            set gx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$one eq $two || $gx >= $space || $gy >= $space || ($gx < 0 && $gy < 0)} {
                continue
            }
            if {($gx >= 0 && $gy >= 0) || -min($gx, $gy) < $width} {
                error "$who: the nwells of $one and $two come within [um $space] um and cannot be joined"
            }
            if {max($gx, $gy) == 0} {
                continue
            }
            set fill [list [expr {$gx > 0 ? min($ax2, $bx2) : max($ax1, $bx1)}] [expr {$gy > 0 ? min($ay2, $by2) : max($ay1, $by1)}] \
                           [expr {$gx > 0 ? max($ax1, $bx1) : min($ax2, $bx2)}] [expr {$gy > 0 ? max($ay1, $by1) : min($ay2, $by2)}]]
            lassign $fill x1 y1 x2 y2
            foreach outline $outlines {
                lassign $outline third ox1 oy1 ox2 oy2
                if {$third ni [list $one $two] && $x1 < $ox2 && $ox1 < $x2 && $y1 < $oy2 && $oy1 < $y2} {
                    error "$who: the nwells of $one and $two come within [um $space] um across $third"
                }
            }
            lappend fills $fill
        }
    }
    return $fills
}

# DRAWING (Magic)
# The cells of rows are read from build/mag. Ports become met4 pins at the top edge, and the pin list
# is returned in the form that export takes.
proc stenmag::block {cellname rows nets ports} {
    variable build
    set who "block $cellname"
    set cells [dict create]
    foreach row $rows {
        foreach pair $row {
            set cell [lindex $pair 1]
            if {$cell eq {} || [dict exists $cells $cell]} {
                continue
            }
            set path [file join $build mag $cell.mag]
            if {![file exists $path]} {
                error "$who: no cell $cell in [file join $build mag]"
            }
            dict set cells $cell [block_cell $path]
        }
    }
    return [draw_block $cellname [block_layout $who $rows $cells $nets $ports]]
}

proc stenmag::draw_block {cellname plan} {
    fresh_cell $cellname

    foreach placed [dict get $plan cells] {
        lassign $placed instance cell x y
        place_cell $cell $instance $x $y
        select clear
    }
    foreach well [dict get $plan wells] {
        paint_box nwell {*}$well
    }
    foreach fill [dict get $plan fills] {
        paint_box {*}$fill
    }
    foreach layer {met2 met3 met4} {
        foreach wire [dict get $plan $layer] {
            wire $layer {*}[lrange $wire 0 2]
        }
    }
    foreach kind {via2 via3} {
        foreach place [dict get $plan $kind] {
            via $kind {*}$place
        }
    }

    set pins {}
    set top [expr {[dict get $plan height] - [half_width met4]}]
    foreach pin [dict get $plan pins] {
        lassign $pin name index x direction use
        pin met4 $name $index $x $top $direction $use
        lappend pins [list $name $direction $use top]
    }

    property stenmag_block $cellname
    property stenmag_ring none
    set_bbox [list 0 0 [dict get $plan width] [dict get $plan height]]
    select clear
    save_cell $cellname
    return $pins
}
