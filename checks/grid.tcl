source [file join [file dirname [info script]] common.tcl]

proc judge {top} {
    if {[dict size [dict get $top layers]] == 0 && [dict size [dict get $top uses]] == 0} {
        return [list "holds no shapes or instances"]
    }
    set problems {}
    foreach cell [checks::hierarchy $top] {
        set is_top [expr {[dict get $cell path] eq [dict get $top path]}]
        set prefix [expr {$is_top ? {} : "subcell [dict get $cell name]: "}]
        set found [concat [manufacturing $cell] [placement $cell] [whole_steps $cell $is_top]]
        # Leaves are drawn by hand; the cells that place instances are routed, and their wires keep to tracks.
        if {$is_top || [dict size [dict get $cell uses]]} {
            lappend found {*}[tracks $cell] {*}[crossings $cell]
        }
        lappend problems {*}[lmap problem $found {string cat $prefix $problem}]
    }
    return $problems
}

proc steps {} {
    return "[format %.3f [stenmag::rule grid x]] x [format %.3f [stenmag::rule grid y]] um"
}

# MANUFACTURING GRID
proc manufacturing {cell} {
    set step [stenmag::rule grid db]
    set units [checks::length $cell $step]
    set problems {}
    foreach {what values} [coordinates $cell] {
        foreach value $values {
            if {![checks::on_step $value $units]} {
                lappend problems "$what [checks::um $cell {*}$values] um is off the [format %g [expr {$step * 1000}]] nm grid\
                    (magscale [dict get $cell magscale])"
                break
            }
        }
    }
    return $problems
}

# What and values for every coordinate a cell writes
proc coordinates {cell} {
    set found {}
    dict for {layer rects} [dict get $cell layers] {
        foreach rect $rects {
            lappend found "$layer rect" $rect
        }
    }
    foreach label [dict get $cell labels] {
        lappend found "[lindex $label 0] label [lindex $label 5]" [lrange $label 1 4]
    }
    dict for {instance use} [dict get $cell uses] {
        lassign [dict get $use transform] - - ox - - oy
        lappend found "instance $instance origin" [list $ox $oy]
        if {[dict exists $use box]} {
            lappend found "instance $instance box" [dict get $use box]
        }
    }
    if {[dict exists [dict get $cell properties] FIXED_BBOX]} {
        lappend found FIXED_BBOX [dict get [dict get $cell properties] FIXED_BBOX]
    }
    return $found
}

# PLACEMENT
proc placement {cell} {
    set px [checks::length $cell [stenmag::rule grid x]]
    set py [checks::length $cell [stenmag::rule grid y]]
    set problems {}
    dict for {instance use} [dict get $cell uses] {
        lassign [dict get $use transform] - - x - - y
        if {![checks::on_step $x $px] || ![checks::on_step $y $py]} {
            lappend problems "instance $instance origin [checks::um $cell $x $y] um is off the [steps] placement grid"
        }
        if {[dict exists [dict get [checks::subcell $cell $instance] properties] FIXED_BBOX]} {
            lassign [checks::outline $cell $instance] x y
            if {![checks::on_step $x $px] || ![checks::on_step $y $py]} {
                lappend problems "instance $instance FIXED_BBOX corner [checks::um $cell $x $y] um is off the [steps] placement grid"
            }
        }
    }
    return $problems
}

# WHOLE STEPS
proc whole_steps {cell is_top} {
    set properties [dict get $cell properties]
    if {![dict exists $properties FIXED_BBOX]} {
        return [expr {$is_top ? {} : [list "no FIXED_BBOX"]}]
    }
    set px [checks::length $cell [stenmag::rule grid x]]
    set py [checks::length $cell [stenmag::rule grid y]]
    lassign [dict get $properties FIXED_BBOX] x1 y1 x2 y2
    set problems {}
    if {![checks::on_step $x1 $px] || ![checks::on_step $y1 $py]} {
        lappend problems "FIXED_BBOX corner [checks::um $cell $x1 $y1] um is off the [steps] placement grid"
    }
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    if {![checks::on_step $width $px] || ![checks::on_step $height $py]} {
        lappend problems "FIXED_BBOX [checks::um $cell $x1 $y1 $x2 $y2] um is [checks::um $cell $width] x [checks::um $cell $height] um,\
            not a whole number of [steps] steps"
    }
    return $problems
}

# TRACKS
# Magic keeps a contact as its own type, so a layer's strips also end at a via's edge inside its pad.
# An edge counts only where nothing of the layer or of a via on it lies beyond.
proc tracks {cell} {
    set rules [checks::rules]
    set layers [dict get $cell layers]
    set problems {}
    dict for {layer rule} $rules {
        if {![dict exists $rule direction]} {
            continue
        }
        set type [stenmag::kit magic layers $layer]
        if {![dict exists $layers $type]} {
            continue
        }
        set vertical [expr {[dict get $rule direction] eq "vertical"}]
        set sides [expr {$vertical ? {x {left left of} {right right of}} : {y {bottom below} {top above}}}]
        set pitch [checks::length $cell [dict get $rule pitch]]
        set halves [half_extents $layer]
        set conductor {}
        foreach member [list $layer {*}[vias_on $layer]] {
            set member_type [stenmag::kit magic layers $member]
            if {[dict exists $layers $member_type]} {
                foreach rect [dict get $layers $member_type] {
                    lappend conductor [across $rect $vertical]
                }
            }
        }
        set allowed [alternatives [lmap half $halves {format %.3f $half}]]
        set lengths [lmap half $halves {checks::length $cell $half}]
        foreach rect [dict get $layers $type] {
            lassign [across $rect $vertical] low high start end
            set exposed 0
            set off 0
            foreach edge [list $low $high] sign {-1 1} side [lrange $sides 1 2] {
                if {[covered $edge $sign $start $end $conductor]} {
                    continue
                }
                incr exposed
                if {![on_track $edge $sign $pitch $lengths]} {
                    incr off
                    lappend problems "$type rect [checks::um $cell {*}$rect] um: [lindex $side 0] edge at [lindex $sides 0]\
                        [checks::um $cell $edge] um is not $allowed um [lrange $side 1 end] a $layer track\
                        (every [format %.3f [dict get $rule pitch]] um)"
                }
            }
            # Both edges free: each may sit at an allowed distance from a different track, so they must share
            # one, unless the rect is a jog of one wire width that joins two tracks against the layer's direction.
            set jog [expr {abs(($end - $start) - [checks::length $cell [dict get $rule width]]) < 1e-6}]
            if {$exposed == 2 && $off == 0 && !$jog && ![centred $low $high $pitch $lengths]} {
                lappend problems "$type rect [checks::um $cell {*}$rect] um: its edges at [lindex $sides 0]\
                    [checks::um $cell $low] and [checks::um $cell $high] um are not centred on one $layer track\
                    with a half width of $allowed um"
            }
        }
    }
    return $problems
}

# VIAS
# Every via cut of the cell's own, centred on a crossing of the tracks of its two layers
proc crossings {cell} {
    set layers [dict get $cell layers]
    set problems {}
    dict for {kind rule} [checks::rules] {
        if {![dict exists $rule below]} {
            continue
        }
        set type [stenmag::kit magic layers $kind]
        if {![dict exists $layers $type]} {
            continue
        }
        set pitch [dict create]
        foreach side {below above} {
            set layer [dict get $rule $side]
            set axis [expr {[stenmag::rule $layer direction] eq "vertical" ? "x" : "y"}]
            dict set pitch $axis [list $layer [stenmag::rule $layer pitch]]
        }
        if {[dict size $pitch] != 2} {
            error "$kind joins two layers that run the same way"
        }
        lassign [dict get $pitch x] across_x step_x
        lassign [dict get $pitch y] across_y step_y
        foreach rect [regions [dict get $layers $type]] {
            lassign $rect x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            if {![checks::on_step $x [checks::length $cell $step_x]] || ![checks::on_step $y [checks::length $cell $step_y]]} {
                lappend problems "$type at [checks::um $cell $x $y] um is not on a crossing of $across_x and $across_y tracks\
                    (every [format %.3f $step_x] um in x and [format %.3f $step_y] um in y)"
            }
        }
    }
    return $problems
}

# Magic splits a via that another contact stacks on into several rects, so touching rects count as one
# via, judged by its bounding box.
proc regions {rects} {
    set pieces [checks::components [lmap rect $rects {list cut {*}$rect}]]
    set boxes [dict create]
    foreach rect $rects piece $pieces {
        lassign $rect x1 y1 x2 y2
        if {[dict exists $boxes $piece]} {
            lassign [dict get $boxes $piece] a b c d
            set rect [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
        dict set boxes $piece $rect
    }
    return [dict values $boxes]
}

# Half the wire width, and half of each via on the layer with its enclosure across the wire, in um
proc half_extents {layer} {
    set halves [list [expr {[stenmag::rule $layer width] / 2.0}]]
    dict for {kind rule} [checks::rules] {
        foreach side {below above} {
            if {[dict exists $rule $side] && [dict get $rule $side] eq $layer} {
                lassign [dict get $rule enclosure $side] around
                lappend halves [expr {[dict get $rule size] / 2.0 + $around}]
            }
        }
    }
    return [lsort -real -unique [lmap half $halves {format %.4f $half}]]
}

proc alternatives {values} {
    if {[llength $values] < 2} {
        return [join $values]
    }
    return "[join [lrange $values 0 end-1] {, }] or [lindex $values end]"
}

proc vias_on {layer} {
    set vias {}
    dict for {kind rule} [checks::rules] {
        if {[dict exists $rule below] && $layer in [list [dict get $rule below] [dict get $rule above]]} {
            lappend vias $kind
        }
    }
    return $vias
}

# A rect as its across-direction edges, then its extent along the wire
proc across {rect vertical} {
    lassign $rect x1 y1 x2 y2
    if {$vertical} {
        return [list $x1 $x2 $y1 $y2]
    }
    return [list $y1 $y2 $x1 $x2]
}

proc centred {low high pitch halves} {
    set centre [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]
    if {![checks::on_step $centre $pitch]} {
        return 0
    }
    foreach allowed $halves {
        if {abs($half - $allowed) < 1e-6} {
            return 1
        }
    }
    return 0
}

proc on_track {edge sign pitch halves} {
    foreach half $halves {
        if {[checks::on_step [expr {$edge - $sign * $half}] $pitch]} {
            return 1
        }
    }
    return 0
}

# Whether rects beyond the edge (sign -1 below or left of it, 1 above or right) cover it from start to end
proc covered {edge sign start end rects} {
    set pieces {}
    foreach rect $rects {
        lassign $rect low high from to
        set beyond [expr {$sign < 0 ? $low < $edge && $high >= $edge : $low <= $edge && $high > $edge}]
        if {$beyond && $to > $start && $from < $end} {
            lappend pieces [list $from $to]
        }
    }
    set reach $start
    foreach piece [lsort -real -index 0 $pieces] {
        lassign $piece from to
        if {$from > $reach} {
            break
        }
        if {$to > $reach} {
            set reach $to
        }
    }
    return [expr {$reach >= $end}]
}

checks::main grid judge $argv
