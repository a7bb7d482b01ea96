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

    # RING TILES
    # The ring procedure names its leaves ring_*. The name only says which instances claim to be the ring;
    # what each tile draws is judged from its shapes.
    set problems {}
    set tiles {}
    dict for {instance use} [dict get $top uses] {
        if {[string match ring_* [dict get $use cell]]} {
            lappend tiles $instance
        }
    }
    if {$kind eq "none"} {
        foreach instance $tiles {
            lappend problems "ring tile $instance ([dict get $top uses $instance cell]) is drawn in a cell with stenmag_ring none"
        }
        return $problems
    }

    # SHAPES
    set taps [stenmag::kit taps]
    set gates [stenmag::kit gates]
    set conductors {locali viali metal1 via1 metal2}
    set types [lsort -unique [concat {*}[dict values $taps] [dict keys $gates] $conductors]]
    set held [dict create]
    foreach instance [dict keys [dict get $top uses]] {
        dict set held $instance {}
    }
    set shapes [checks::flat $top $types]
    foreach shape $shapes {
        dict lappend held [lindex $shape 5] $shape
    }

    lappend problems {*}[devices $kind $shapes]

    # RING DIFFUSION
    set own [dict get $taps $kind]
    set planes [stenmag::kit planes]
    set ring {}
    set contacts {}
    foreach instance $tiles {
        set leaf [dict get $top uses $instance cell]
        lappend problems {*}[on_grid $top $instance]
        set drawn {}
        foreach shape [dict get $held $instance] {
            lassign $shape type x1 y1 x2 y2
            if {[dict exists $gates $type] || $type in $conductors} {
                continue
            }
            lappend drawn $type
            if {$type in $own} {
                lappend ring [list $x1 $y1 $x2 $y2]
            }
            if {$type in $own && "li" in [dict get $planes $type]} {
                lappend contacts [list li $x1 $y1 $x2 $y2]
            }
        }
        if {$drawn eq {} || ![all_in $drawn $own]} {
            lappend problems "ring tile $instance ($leaf) is not of kind $kind"
        }
    }
    if {$ring eq {}} {
        lappend problems "stenmag_ring is $kind but no ring_$kind tiles are drawn"
        return $problems
    }

    lappend problems {*}[loop $top $ring $shapes]
    lappend problems {*}[tie $top $kind $tiles $held $contacts $shapes]
    return $problems
}

# DEVICES
# A device's type is the type of its gate, whatever its leaf is called.
proc devices {kind shapes} {
    set gates [stenmag::kit gates]
    set device [dict get [stenmag::kit ring_device] $kind]
    set wrong [dict create]
    foreach shape $shapes {
        lassign $shape type - - - - instance
        if {[dict exists $gates $type] && [dict get $gates $type] ne $device} {
            dict set wrong $instance [dict get $gates $type]
        }
    }
    set problems {}
    dict for {instance other} $wrong {
        set holder [expr {$instance eq {} ? "the cell itself" : "instance $instance"}]
        lappend problems "$holder holds $other gates, but a ring of kind $kind surrounds $device only"
    }
    return $problems
}

proc all_in {items set} {
    foreach item $items {
        if {$item ni $set} {
            return 0
        }
    }
    return 1
}

proc on_grid {top instance} {
    set px [checks::length $top [stenmag::rule grid x]]
    set py [checks::length $top [stenmag::rule grid y]]
    lassign [checks::outline $top $instance] x1 y1 x2 y2
    if {![checks::on_step $x1 $px] || ![checks::on_step $x2 $px] || ![checks::on_step $y1 $py] || ![checks::on_step $y2 $py]} {
        return [list "ring tile $instance at [checks::um $top $x1 $y1] um is off the grid"]
    }
    return {}
}

# LOOP
# The ring's diffusion is laid on a grid of its own edges and the gates' edges, and the free cells are
# flooded from outside with 8-connectivity. A diagonal step passes between two shapes that meet only at
# a corner, which Magic does not connect either.
proc loop {top ring shapes} {
    set gates [stenmag::kit gates]
    set devices {}
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2 instance
        if {[dict exists $gates $type]} {
            lappend devices [list $x1 $y1 $x2 $y2 $instance]
        }
    }
    set xs {}
    set ys {}
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    foreach rect $devices {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set column [dict create]
    set row [dict create]
    foreach x $xs i [checks::range [llength $xs]] {
        dict set column $x $i
    }
    foreach y $ys j [checks::range [llength $ys]] {
        dict set row $y $j
    }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # CELLS
    set wall [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $column $x1]} {$i < [dict get $column $x2]} {incr i} {
            for {set j [dict get $row $y1]} {$j < [dict get $row $y2]} {incr j} {
                lset wall [expr {$i * $ny + $j}] 1
            }
        }
    }
    set target [dict create]
    foreach rect $devices {
        lassign $rect x1 y1 x2 y2 instance
        for {set i [dict get $column $x1]} {$i < [dict get $column $x2]} {incr i} {
            for {set j [dict get $row $y1]} {$j < [dict get $row $y2]} {incr j} {
                set cell [expr {$i * $ny + $j}]
                if {![lindex $wall $cell] && ![dict exists $target $cell]} {
                    dict set target $cell $instance
                }
            }
        }
    }

    # FLOOD
    set came [lrepeat [expr {$nx * $ny}] -1]
    lset came 0 0
    set queue [list 0]
    set found -1
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set here [lindex $queue $head]
        if {[dict exists $target $here]} {
            set found $here
            break
        }
        set i [expr {$here / $ny}]
        set j [expr {$here % $ny}]
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $ni >= $nx || $nj < 0 || $nj >= $ny} {
                continue
            }
            set next [expr {$ni * $ny + $nj}]
            if {[lindex $wall $next] || [lindex $came $next] >= 0} {
                continue
            }
            lset came $next $here
            lappend queue $next
        }
    }

    if {$found < 0} {
        if {$devices eq {} && [llength $queue] + [llength [lsearch -all -exact $wall 1]] == $nx * $ny} {
            return [list "the ring's tap diffusion closes no loop"]
        }
        return {}
    }

    # OPENING
    # Name the gap by the grid step that holds the first cell of the flood's path inside the ring's extent.
    set path {}
    for {set cell $found} {$cell != 0} {set cell [lindex $came $cell]} {
        set path [linsert $path 0 $cell]
    }
    set instance [dict get $target $found]
    lassign $extent low_x low_y high_x high_y
    foreach cell $path {
        set i [expr {$cell / $ny}]
        set j [expr {$cell % $ny}]
        if {[lindex $xs $i] >= $low_x && [lindex $xs [expr {$i + 1}]] <= $high_x
                && [lindex $ys $j] >= $low_y && [lindex $ys [expr {$j + 1}]] <= $high_y} {
            set px [checks::length $top [stenmag::rule grid x]]
            set py [checks::length $top [stenmag::rule grid y]]
            set x [expr {floor(double([lindex $xs $i]) / $px + 1e-6) * $px}]
            set y [expr {floor(double([lindex $ys $j]) / $py + 1e-6) * $py}]
            return [list "the ring is open at [checks::um $top $x $y] um: the flood from outside reaches $instance"]
        }
    }
    return [list "instance $instance lies outside the ring"]
}

# TIE
# The tie runs from the ring tiles' diffusion contacts through li1, mcon, met1, via1 and met2, the same
# path in the leaves as in the cell itself.
proc tie {top kind tiles held contacts shapes} {
    set planes [stenmag::kit planes]
    set conductors {}
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2
        if {$type in {locali viali metal1 via1 metal2}} {
            lappend conductors [list [dict get $planes $type] $x1 $y1 $x2 $y2]
        }
    }
    set problems {}
    if {$contacts eq {}} {
        lappend problems "the ring tiles draw no diffusion contact to tie the ring"
    }
    set all [concat $contacts $conductors]
    set reached [lmap index [reach $all [checks::range [llength $contacts]]] {lindex $all $index}]

    # PORT LABEL
    set labels [dict get $top labels]
    set ports [dict keys [dict get $top ports]]
    if {$ports eq {}} {
        lappend problems "the cell has no port label to tie the ring to"
    } else {
        set nets {}
        foreach index $ports {
            lassign [lindex $labels $index] layer x1 y1 x2 y2 text
            if {[dict exists $planes $layer] && [touched $reached [dict get $planes $layer] $x1 $y1 $x2 $y2]} {
                lappend nets $text
            }
        }
        set nets [lsort -unique $nets]
        set body [dict get [stenmag::kit ring_body] $kind]
        if {$nets eq {}} {
            lappend problems "the ring's li1 reaches no port label of the cell"
        } elseif {[llength $nets] > 1} {
            lappend problems "the ring's li1 reaches the ports of more than one net: [join $nets {, }]"
        } elseif {[lindex $nets 0] ne $body} {
            lappend problems "the ring's li1 reaches the port of [lindex $nets 0], not of the body net $body"
        }
    }

    # TAP B PORTS
    # A row-end tap is an instance beside the ring that draws the ring's tap diffusion and no gate.
    set gates [stenmag::kit gates]
    set own [dict get [stenmag::kit taps] $kind]
    set taps 0
    set tied 0
    dict for {instance use} [dict get $top uses] {
        if {$instance in $tiles} {
            continue
        }
        set diffusion 0
        set gate 0
        foreach shape [dict get $held $instance] {
            set type [lindex $shape 0]
            if {$type in $own} {
                set diffusion 1
            } elseif {[dict exists $gates $type]} {
                set gate 1
            }
        }
        if {!$diffusion || $gate} {
            continue
        }
        incr taps
        set leaf [checks::subcell $top $instance]
        set points [lsearch -all -inline -exact -index 5 [dict get $leaf labels] B]
        if {$points eq {}} {
            lappend problems "tap instance $instance ([dict get $use cell]) has no B port label"
        }
        foreach label $points {
            lassign $label layer x1 y1 x2 y2
            lassign [checks::place [dict get $use transform] [list $x1 $y1 $x2 $y2]] x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            if {[dict exists $planes $layer] && [touched $reached [dict get $planes $layer] $x $y $x $y]} {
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

proc touched {shapes planes x1 y1 x2 y2} {
    foreach shape $shapes {
        if {[checks::touches $shape $planes $x1 $y1 $x2 $y2]} {
            return 1
        }
    }
    return 0
}

# Indices of the shapes {planes x1 y1 x2 y2} joined to the seeds, shapes that meet only at a corner kept
# apart. Shapes are binned on a square grid so that each is compared with its neighbours only.
proc reach {shapes seeds} {
    set bin 400
    set bins [dict create]
    foreach shape $shapes index [checks::range [llength $shapes]] {
        lassign $shape - x1 y1 x2 y2
        for {set bx [expr {int(floor(double($x1) / $bin))}]} {$bx <= int(floor(double($x2) / $bin))} {incr bx} {
            for {set by [expr {int(floor(double($y1) / $bin))}]} {$by <= int(floor(double($y2) / $bin))} {incr by} {
                dict lappend bins $bx,$by $index
            }
        }
    }
    set seen [lrepeat [llength $shapes] 0]
    foreach index $seeds {
        lset seen $index 1
    }
    set queue $seeds
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set index [lindex $queue $head]
        lassign [lindex $shapes $index] planes x1 y1 x2 y2
        for {set bx [expr {int(floor(double($x1) / $bin))}]} {$bx <= int(floor(double($x2) / $bin))} {incr bx} {
            for {set by [expr {int(floor(double($y1) / $bin))}]} {$by <= int(floor(double($y2) / $bin))} {incr by} {
                foreach other [dict get $bins $bx,$by] {
                    if {[lindex $seen $other]} {
                        continue
                    }
                    lassign [lindex $shapes $other] other_planes ox1 oy1 ox2 oy2
                    set dx [expr {min($x2, $ox2) - max($x1, $ox1)}]
                    set dy [expr {min($y2, $oy2) - max($y1, $oy1)}]
                    if {$dx < 0 || $dy < 0 || $dx + $dy == 0} {
                        continue
                    }
                    foreach plane $planes {
                        if {$plane in $other_planes} {
                            lset seen $other 1
                            lappend queue $other
                            break
                        }
                    }
                }
            }
        }
    }
    return $queue
}

checks::main rings judge $argv
