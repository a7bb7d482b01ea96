source [file join [file dirname [info script]] common.tcl]

# GOALS
# The area goal of each cell, read from the [[goal]] tables of a sign-off configuration
proc goals {path} {
    if {![file exists $path]} {
        error "no configuration $path"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set goals [dict create]
    set figure {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[goal]]}}]
            set figure {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^figure\s*=\s*"([^"]*)"} $line -> figure]} {
            continue
        }
        if {[regexp {^max\s*=\s*(\S+)} $line -> max]} {
            if {$figure eq {} || ![string is double -strict $max]} {
                error "$path: unreadable goal line '$line'"
            }
            dict set goals $figure $max
        }
    }
    return $goals
}

# COVERAGE
# Whether rectangles of one layer cover a target rectangle wholly
proc covered {target rects} {
    lassign $target tx1 ty1 tx2 ty2
    set xs [list $tx1 $tx2]
    set ys [list $ty1 $ty2]
    set pieces {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $tx1)}]
        set y1 [expr {max($y1, $ty1)}]
        set x2 [expr {min($x2, $tx2)}]
        set y2 [expr {min($y2, $ty2)}]
        if {$x1 < $x2 && $y1 < $y2} {
            lappend pieces [list $x1 $y1 $x2 $y2]
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set hit 0
            foreach piece $pieces {
                lassign $piece x1 y1 x2 y2
                if {$x1 <= $xa && $x2 >= $xb && $y1 <= $ya && $y2 >= $yb} {
                    set hit 1
                    break
                }
            }
            if {!$hit} {
                return 0
            }
        }
    }
    return 1
}

# FOOTPRINT
# Rows stack with every other row flipped and share the rails on their top and bottom edges. A shape may
# cross either edge where the cell's own shapes of its layer mirror the part outside, since the neighbour's
# copy of that part then lies on them, and the row takes no more than its boundary.
proc judge {top} {
    global goals
    set name [dict get $top name]
    set properties [dict get $top properties]
    if {![dict exists $properties FIXED_BBOX]} {
        return [list "has no FIXED_BBOX boundary"]
    }
    lassign [dict get $properties FIXED_BBOX] bx1 by1 bx2 by2
    set types {}
    foreach cell [checks::hierarchy $top] {
        lappend types {*}[dict keys [dict get $cell layers]]
    }
    # Magic's checkpaint marks the area a save touched and is not drawn.
    set types [lsearch -all -inline -not -exact [lsort -unique $types] checkpaint]
    set shapes [checks::flat $top $types]
    set by_type [dict create]
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2
        dict lappend by_type $type [list $x1 $y1 $x2 $y2]
    }

    set problems {}
    foreach shape $shapes {
        lassign $shape type x1 y1 x2 y2 instance
        set where "$type [checks::um $top $x1] [checks::um $top $y1] [checks::um $top $x2] [checks::um $top $y2]\
            [expr {$instance eq {} ? {} : "in $instance "}]"
        if {$x1 < $bx1 || $x2 > $bx2} {
            lappend problems "${where}crosses the [expr {$x1 < $bx1 ? "left" : "right"}] edge"
            continue
        }
        set mirror_bottom [list $x1 [expr {2 * $by1 - min($y2, $by1)}] $x2 [expr {2 * $by1 - $y1}]]
        if {$y1 < $by1 && ![covered $mirror_bottom [dict get $by_type $type]]} {
            lappend problems "${where}crosses the bottom edge where no shape of its layer mirrors it"
        }
        set mirror_top [list $x1 [expr {2 * $by2 - $y2}] $x2 [expr {2 * $by2 - max($y1, $by2)}]]
        if {$y2 > $by2 && ![covered $mirror_top [dict get $by_type $type]]} {
            lappend problems "${where}crosses the top edge where no shape of its layer mirrors it"
        }
    }

    set figure $name.area_um2
    if {![dict exists $goals $figure]} {
        lappend problems "no goal $figure in $::configuration"
        return $problems
    }
    set width [checks::um $top [expr {$bx2 - $bx1}]]
    set height [checks::um $top [expr {$by2 - $by1}]]
    set area [expr {$width * $height}]
    set max [dict get $goals $figure]
    if {$area > $max} {
        lappend problems "boundary of $width um by $height um is [format %.3f $area] um2, over the goal of $max um2"
    }
    return $problems
}

if {[llength $argv] < 2} {
    puts "footprint: usage: tclsh checks/footprint.tcl CONFIGURATION.toml CELL.mag ..."
    exit 2
}
set configuration [lindex $argv 0]
if {[catch {goals $configuration} goals]} {
    puts "footprint: cannot read goals: $goals"
    exit 1
}
checks::main footprint judge [lrange $argv 1 end]
