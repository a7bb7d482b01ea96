# GUARD RING (Magic)
# A closed loop of straight tiles and corner tiles, one grid step each, around x1 y1 x2 y2.

proc stenmag::place_cell {cellname instance x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $cellname child 0 0
    identify $instance
}

# Each side column holds a tie tile, two steps tall with its mcon at its centre, at every y in ties, where
# a body track crosses the ring. The mcon sits at the column's centre, half a step off the li1 tracks,
# so it belongs to a leaf and not to the routing.
proc stenmag::ring {kind x1 y1 x2 y2 {ties {}}} {
    property stenmag_ring $kind
    if {$kind eq "none"} {
        return {}
    }
    set straight ring_$kind
    set corner ring_${kind}_corner
    set tie ring_${kind}_tie
    lassign [mag_bbox [leaf $straight]] - - step_x step_y
    set px [pitch x]
    set py [pitch y]
    if {$step_x != $px || $step_y != $py} {
        error "stenmag: leaf $straight is not one grid step"
    }
    lassign [mag_bbox [leaf $tie]] - - tie_x tie_y
    if {$tie_x != $px || $tie_y != 2 * $py} {
        error "stenmag: leaf $tie is not one grid step wide and two tall"
    }
    if {($x2 - $x1) % $px || ($y2 - $y1) % $py || $x2 - $x1 < 3 * $px || $y2 - $y1 < 3 * $py} {
        error "stenmag: ring [um $x1] [um $y1] [um $x2] [um $y2] is not a whole number of steps"
    }
    set tie_rows {}
    foreach y [lsort -integer -unique $ties] {
        if {($y - $y1) % $py || $y - $py < $y1 + $py || $y + $py > $y2 - $py} {
            error "stenmag: a ring tie at y [um $y] um does not fit the side columns"
        }
        if {[llength $tie_rows] && $y - [lindex $tie_rows end] < 2 * $py} {
            error "stenmag: ring ties at y [um [lindex $tie_rows end]] and [um $y] um overlap"
        }
        lappend tie_rows $y
    }
    set tiles {}
    foreach {x y} [list $x1 $y1 [expr {$x2 - $px}] $y1 $x1 [expr {$y2 - $py}] [expr {$x2 - $px}] [expr {$y2 - $py}]] {
        lappend tiles [list $corner $x $y]
    }
    for {set x [expr {$x1 + $px}]} {$x < $x2 - $px} {incr x $px} {
        lappend tiles [list $straight $x $y1] [list $straight $x [expr {$y2 - $py}]]
    }
    for {set y [expr {$y1 + $py}]} {$y < $y2 - $py} {incr y $py} {
        set leaf $straight
        if {[expr {$y + $py}] in $tie_rows} {
            set leaf $tie
        }
        lappend tiles [list $leaf $x1 $y] [list $leaf [expr {$x2 - $px}] $y]
        if {$leaf eq $tie} {
            incr y $py
        }
    }
    set n 0
    foreach tile $tiles {
        lassign $tile cellname x y
        place_cell $cellname ring_[incr n] $x $y
    }
    return $tiles
}
