source [file join [file dirname [info script]] common.tcl]

proc judge {top} {
    set properties [dict get $top properties]
    if {![dict exists $properties stenmag_ring]} {
        return [list "no stenmag_ring property"]
    }
    set kind [dict get $properties stenmag_ring]
    if {$kind ni {none p n}} {
        return [list "stenmag_ring '$kind' is not one of none, p, n"]
    }

    # SORT INSTANCES
    set tiles {}
    set others {}
    set problems {}
    dict for {instance use} [dict get $top uses] {
        set leaf [dict get $use cell]
        if {![string match ring_* $leaf]} {
            lappend others $instance
        } elseif {$kind eq "none"} {
            lappend problems "ring tile $instance ($leaf) is drawn in a cell with stenmag_ring none"
        } elseif {$leaf ni [list ring_$kind ring_${kind}_corner ring_${kind}_tie]} {
            lappend problems "ring tile $instance ($leaf) is not of kind $kind"
        } else {
            lappend tiles $instance
        }
    }
    if {$kind eq "none"} {
        return $problems
    }
    if {$tiles eq {}} {
        lappend problems "stenmag_ring is $kind but no ring_$kind tiles are drawn"
        return $problems
    }
    lappend problems {*}[loop $top $tiles $others]
    lappend problems {*}[tie $top $kind $tiles]
    return $problems
}

# First and last grid index that a span from low to high covers
proc span {low high step} {
    return [list [expr {int(floor($low / $step + 1e-6))}] [expr {int(ceil($high / $step - 1e-6)) - 1}]]
}

# LOOP
# Flood the grid cells from outside with 8-connectivity, so tiles that touch only at a corner leave a gap.
proc loop {top tiles others} {
    set px [checks::length $top [stenmag::rule grid x]]
    set py [checks::length $top [stenmag::rule grid y]]
    set problems {}
    set ring [dict create]
    set covered [dict create]
    set columns {}
    set rows {}
    foreach instance [concat $tiles $others] {
        lassign [checks::outline $top $instance] x1 y1 x2 y2
        lassign [span $x1 $x2 $px] i1 i2
        lassign [span $y1 $y2 $py] j1 j2
        lappend columns $i1 $i2
        lappend rows $j1 $j2
        if {$instance in $tiles} {
            if {![checks::on_step $x1 $px] || ![checks::on_step $y1 $py] || ![checks::on_step $x2 $px] || ![checks::on_step $y2 $py]} {
                lappend problems "ring tile $instance at [checks::um $top $x1 $y1] um is off the grid and closes nothing"
                continue
            }
        }
        for {set i $i1} {$i <= $i2} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {
                if {$instance in $tiles} {
                    dict set ring [list $i $j] $instance
                } elseif {![dict exists $covered [list $i $j]]} {
                    dict set covered [list $i $j] $instance
                }
            }
        }
    }
    set low_i [expr {[tcl::mathfunc::min {*}$columns] - 1}]
    set high_i [expr {[tcl::mathfunc::max {*}$columns] + 1}]
    set low_j [expr {[tcl::mathfunc::min {*}$rows] - 1}]
    set high_j [expr {[tcl::mathfunc::max {*}$rows] + 1}]

    set start [list $low_i $low_j]
    set queue [list $start]
    set came [dict create $start {}]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        if {[dict exists $covered $here]} {
            lappend problems [opening $top $ring $came $here [dict get $covered $here] $px $py]
            break
        }
        lassign $here i j
        foreach di {-1 0 1} {
            foreach dj {-1 0 1} {
                set next [list [expr {$i + $di}] [expr {$j + $dj}]]
                lassign $next ni nj
                if {$ni < $low_i || $ni > $high_i || $nj < $low_j || $nj > $high_j} {
                    continue
                }
                if {[dict exists $ring $next] || [dict exists $came $next]} {
                    continue
                }
                dict set came $next $here
                lappend queue $next
            }
        }
    }
    return $problems
}

# Name the gap as the first cell of the flood's path that lies within the ring tiles' extent
proc opening {top ring came here instance px py} {
    set path {}
    for {set cell $here} {$cell ne {}} {set cell [dict get $came $cell]} {
        set path [linsert $path 0 $cell]
    }
    set columns [lmap cell [dict keys $ring] {lindex $cell 0}]
    set rows [lmap cell [dict keys $ring] {lindex $cell 1}]
    foreach cell $path {
        lassign $cell i j
        if {$columns ne {} && $i >= [tcl::mathfunc::min {*}$columns] && $i <= [tcl::mathfunc::max {*}$columns]
                && $j >= [tcl::mathfunc::min {*}$rows] && $j <= [tcl::mathfunc::max {*}$rows]} {
            return "the ring is open at [checks::um $top [expr {$i * $px}] [expr {$j * $py}]] um: the flood from outside reaches $instance"
        }
    }
    return "instance $instance lies outside the ring"
}

# TIE
# Shapes carry a mask of the planes they join: li1 1, met1 2, met2 4; a via is on both of its planes.
# Shapes that meet only at a corner do not connect, as in Magic.
proc tie {top kind tiles} {
    set planes [dict create locali 1 viali 3 metal1 2 via1 6 metal2 4]
    set open {}
    set reached {}
    foreach instance $tiles {
        set use [dict get $top uses $instance]
        set leaf [checks::subcell $top $instance]
        dict for {layer rects} [dict get $leaf layers] {
            if {[dict exists $planes $layer]} {
                foreach rect $rects {
                    set shape [list [dict get $planes $layer] {*}[checks::place [dict get $use transform] $rect]]
                    if {$layer eq "locali"} {
                        lappend reached $shape
                    } else {
                        lappend open $shape
                    }
                }
            }
        }
    }
    dict for {layer rects} [dict get $top layers] {
        if {[dict exists $planes $layer]} {
            foreach rect $rects {
                lappend open [list [dict get $planes $layer] {*}$rect]
            }
        }
    }

    # FLOOD
    set queue $reached
    while {[llength $queue]} {
        set queue [lassign $queue shape]
        lassign $shape plane x1 y1 x2 y2
        set rest {}
        foreach other $open {
            lassign $other other_plane ox1 oy1 ox2 oy2
            set dx [expr {min($x2, $ox2) - max($x1, $ox1)}]
            set dy [expr {min($y2, $oy2) - max($y1, $oy1)}]
            if {($plane & $other_plane) && $dx >= 0 && $dy >= 0 && $dx + $dy > 0} {
                lappend reached $other
                lappend queue $other
            } else {
                lappend rest $other
            }
        }
        set open $rest
    }

    # PORT LABEL
    set problems {}
    set labels [dict get $top labels]
    set ports [dict keys [dict get $top ports]]
    if {$ports eq {}} {
        lappend problems "the cell has no port label to tie the ring to"
    } else {
        set nets {}
        foreach index $ports {
            lassign [lindex $labels $index] layer x1 y1 x2 y2 text
            if {[dict exists $planes $layer] && [touches $reached [dict get $planes $layer] $x1 $y1 $x2 $y2]} {
                lappend nets $text
            }
        }
        set nets [lsort -unique $nets]
        if {$nets eq {}} {
            lappend problems "the ring's li1 reaches no port label of the cell"
        } elseif {[llength $nets] > 1} {
            lappend problems "the ring's li1 reaches the ports of more than one net: [join $nets {, }]"
        }
    }

    # TAP B PORTS
    set taps 0
    set tied 0
    dict for {instance use} [dict get $top uses] {
        if {[dict get $use cell] ne "tap_$kind"} {
            continue
        }
        incr taps
        set leaf [checks::subcell $top $instance]
        set points [lsearch -all -inline -exact -index 5 [dict get $leaf labels] B]
        if {$points eq {}} {
            lappend problems "tap instance $instance (tap_$kind) has no B port label"
        }
        foreach label $points {
            lassign $label layer x1 y1 x2 y2
            lassign [checks::place [dict get $use transform] [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            if {[dict exists $planes $layer] && [touches $reached [dict get $planes $layer] $x $y $x $y]} {
                set tied 1
            }
        }
    }
    if {$taps == 0} {
        lappend problems "no tap_$kind instance to tie the ring to"
    } elseif {!$tied} {
        lappend problems "the ring's li1 reaches the B port of no tap_$kind instance"
    }
    return $problems
}

# A point label counts on a shape's edge or corner, a label with extent only on shared length or area.
proc touches {shapes plane x1 y1 x2 y2} {
    set point [expr {$x1 == $x2 && $y1 == $y2}]
    foreach shape $shapes {
        lassign $shape other_plane ox1 oy1 ox2 oy2
        set dx [expr {min($x2, $ox2) - max($x1, $ox1)}]
        set dy [expr {min($y2, $oy2) - max($y1, $oy1)}]
        if {($plane & $other_plane) && $dx >= 0 && $dy >= 0 && ($point || $dx + $dy > 0)} {
            return 1
        }
    }
    return 0
}

checks::main rings judge $argv
