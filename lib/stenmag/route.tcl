# ROUTING ON TRACKS (Magic)
# Coordinates are internal units from the cell origin. Wires lie on their layer's tracks, vias on track crossings.

namespace eval stenmag {
    variable vias {}
}

proc stenmag::route_reset {} {
    variable vias
    set vias {}
}

proc stenmag::paint_box {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint [kit magic layers $layer]
}

proc stenmag::half_width {layer} {
    set width [db [rule $layer width]]
    if {$width % 2} {
        error "stenmag: $layer width [rule $layer width] um has no centre on the grid"
    }
    return [expr {$width / 2}]
}

proc stenmag::require_track {layer position} {
    set pitch [track_pitch $layer]
    if {$position % $pitch} {
        error "stenmag: $layer wire at [um $position] um is off its [um $pitch] um tracks"
    }
}

# A wire along the layer's direction: at track position, from start to end
proc stenmag::wire {layer position start end} {
    require_track $layer $position
    set half [half_width $layer]
    if {$start > $end} {
        lassign [list $end $start] start end
    }
    if {[rule $layer direction] eq "vertical"} {
        paint_box $layer [expr {$position - $half}] $start [expr {$position + $half}] $end
    } else {
        paint_box $layer $start [expr {$position - $half}] $end [expr {$position + $half}]
    }
}

# A via at a track crossing, with its pads on the layers below and above.
# A second via of the same kind on a neighbouring crossing above, below or diagonal is refused:
# cuts one met1 pitch apart break their spacing rule, and the rules dict refuses diagonals.
proc stenmag::via {kind x y} {
    variable vias
    set column [expr {$x / [pitch x]}]
    set row [expr {$y / [pitch y]}]
    if {$x % [pitch x] || $y % [pitch y]} {
        error "stenmag: $kind at [um $x] [um $y] um is not on a track crossing"
    }
    foreach placed $vias {
        lassign $placed other c r
        if {$c == $column && $r == $row} {
            if {$other eq $kind} {
                return
            }
            continue
        }
        set dc [expr {abs($c - $column)}]
        set dr [expr {abs($r - $row)}]
        set shared 0
        foreach layer [list [rule $kind below] [rule $kind above]] {
            if {$layer in [list [rule $other below] [rule $other above]]} {
                set shared 1
            }
        }
        if {$dr == 1 && $dc == 0 && $shared} {
            error "stenmag: $kind at [um $x] [um $y] um sits on the crossing next to a $other"
        }
        if {$dr == 1 && $dc == 1 && $other eq $kind && ![rule $kind diagonal]} {
            error "stenmag: $kind at [um $x] [um $y] um sits diagonally next to another"
        }
    }
    lappend vias [list $kind $column $row]

    set size [db [rule $kind size]]
    set half [expr {$size / 2}]
    set x1 [expr {$x - $half}]
    set y1 [expr {$y - $half}]
    foreach side {below above} {
        set layer [rule $kind $side]
        lassign [rule $kind enclosure $side] around along
        set around [db $around]
        set along [db $along]
        if {[rule $layer direction] eq "vertical"} {
            paint_box $layer [expr {$x1 - $around}] [expr {$y1 - $along}] [expr {$x1 + $size + $around}] [expr {$y1 + $size + $along}]
        } else {
            paint_box $layer [expr {$x1 - $along}] [expr {$y1 - $around}] [expr {$x1 + $size + $along}] [expr {$y1 + $size + $around}]
        }
    }
    # Magic writes cuts inset by this border from the via area it is given, so the area is drawn larger.
    set border [kit magic borders $kind]
    paint_box $kind [expr {$x1 - $border}] [expr {$y1 - $border}] [expr {$x1 + $size + $border}] [expr {$y1 + $size + $border}]
}

# A pin: a label on the wire's end at the cell edge, made a port
proc stenmag::pin {layer name index x y direction use} {
    set half [half_width $layer]
    box values [expr {$x - $half}]i [expr {$y - $half}]i [expr {$x + $half}]i [expr {$y + $half}]i
    label $name c [kit magic layers $layer]
    port make $index
    port class $direction
    port use $use
}
