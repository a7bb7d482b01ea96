# GUARD RING (Magic)
# A closed loop of straight tiles and corner tiles, one grid step each, around x1 y1 x2 y2.

proc stenmag::place_cell {cellname instance x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $cellname child 0 0
    identify $instance
}

proc stenmag::ring {kind x1 y1 x2 y2} {
    property stenmag_ring $kind
    if {$kind eq "none"} {
        return {}
    }
    set straight ring_$kind
    set corner ring_${kind}_corner
    lassign [mag_bbox [leaf $straight]] - - step_x step_y
    set px [pitch x]
    set py [pitch y]
    if {$step_x != $px || $step_y != $py} {
        error "stenmag: leaf $straight is not one grid step"
    }
    if {($x2 - $x1) % $px || ($y2 - $y1) % $py || $x2 - $x1 < 3 * $px || $y2 - $y1 < 3 * $py} {
        error "stenmag: ring [um $x1] [um $y1] [um $x2] [um $y2] is not a whole number of steps"
    }
    set tiles {}
    foreach {x y} [list $x1 $y1 [expr {$x2 - $px}] $y1 $x1 [expr {$y2 - $py}] [expr {$x2 - $px}] [expr {$y2 - $py}]] {
        lappend tiles [list $corner $x $y]
    }
    for {set x [expr {$x1 + $px}]} {$x < $x2 - $px} {incr x $px} {
        lappend tiles [list $straight $x $y1] [list $straight $x [expr {$y2 - $py}]]
    }
    for {set y [expr {$y1 + $py}]} {$y < $y2 - $py} {incr y $py} {
        lappend tiles [list $straight $x1 $y] [list $straight [expr {$x2 - $px}] $y]
    }
    set n 0
    foreach tile $tiles {
        lassign $tile cellname x y
        place_cell $cellname ring_[incr n] $x $y
    }
    return $tiles
}

# An mcon from a met1 track onto the ring's li1, at the centre of each side column
proc stenmag::ring_tie {x1 x2 y} {
    set size [db [rule mcon size]]
    set half [expr {$size / 2}]
    lassign [rule mcon enclosure above] around along
    set around [db $around]
    set along [db $along]
    set centre [expr {[pitch x] / 2}]
    foreach x [list [expr {$x1 + $centre}] [expr {$x2 - $centre}]] {
        paint_box met1 [expr {$x - $half - $along}] [expr {$y - $half - $around}] [expr {$x + $half + $along}] [expr {$y + $half + $around}]
        paint_box mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
