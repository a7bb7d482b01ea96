# MIM ARRAY
# Unit MiM caps in a grid of rows and columns, named groups of units placed by a map, a row of dummy
# units closing both ends of every column. Each unit's bottom plate is a pin named GROUP_R<row>, since
# units that share a top plate cannot be told apart by their nets, and the map goes into the cell as
# stenmag_groups. Each top-plate net climbs from unit to unit, one unit a row, on its own met4 track
# within the units, and changes column in the gap between two rows.

# PARAMETERS (plain Tcl)
# The map of a pattern or an explicit map: rows bottom to top, each a list of group names by column
proc stenmag::mim_map {params who} {
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set groups [dict get $params groups]
    set placement [dict get $params placement]
    if {$placement eq "cc"} {
        # Two groups in a checkerboard: each column and each row holds both in turn.
        if {[llength $groups] != 4 || [lindex $groups 1] != [lindex $groups 3] || ($rows * $columns) % 2} {
            error "$who: placement cc needs two groups of equal counts, not [join $groups { }]"
        }
        set map {}
        for {set r 0} {$r < $rows} {incr r} {
            set row {}
            for {set c 0} {$c < $columns} {incr c} {
                lappend row [lindex $groups [expr {2 * (($r + $c) % 2)}]]
            }
            lappend map $row
        }
    } else {
        set map $placement
    }
    if {[llength $map] != $rows || [lsearch -not -exact [lmap row $map {llength $row}] $columns] >= 0} {
        error "$who: the map is not $rows rows of $columns group names"
    }

    # COUNTS AND CENTRES
    # Every group's units must centre where the whole array does, in both axes.
    set count [dict create]
    set sums [dict create]
    foreach row $map r [range $rows] {
        foreach group $row c [range $columns] {
            if {![dict exists $groups $group]} {
                error "$who: the map names $group, which is no group of [join [dict keys $groups] {, }]"
            }
            dict incr count $group
            dict set sums $group [lmap a [expr {[dict exists $sums $group] ? [dict get $sums $group] : {0 0}}] b [list $c $r] {expr {$a + $b}}]
        }
    }
    set centre [list [expr {($columns - 1) / 2.0}] [expr {($rows - 1) / 2.0}]]
    dict for {group wanted} $groups {
        set found [expr {[dict exists $count $group] ? [dict get $count $group] : 0}]
        if {$found != $wanted} {
            error "$who: the map holds $found units of $group, the groups ask for $wanted"
        }
        lassign [dict get $sums $group] sx sy
        set place [list [expr {double($sx) / $found}] [expr {double($sy) / $found}]]
        if {abs([lindex $place 0] - [lindex $centre 0]) > 1e-9 || abs([lindex $place 1] - [lindex $centre 1]) > 1e-9} {
            error "$who: group $group centres at column [lindex $place 0], row [lindex $place 1], off the array's\
                centre at column [lindex $centre 0], row [lindex $centre 1]"
        }
    }
    return $map
}

# Units as dicts of row, column, group, top and bottom nets, from the subcircuit's caps
proc stenmag::mim_units {map devices who} {
    set place [dict create]
    foreach row $map r [range [llength $map]] {
        foreach group $row c [range [llength $row]] {
            if {[dict exists $place $group,$r]} {
                error "$who: row $r holds two units of $group, whose pins would share the name ${group}_R$r"
            }
            dict set place $group,$r $c
        }
    }
    set units {}
    set seen {}
    foreach device $devices {
        lassign [dict get $device nets] top bottom
        if {![regexp {^(.+)_R(\d+)$} $bottom -> group r] || ![dict exists $place $group,[scan $r %d]]} {
            error "$who: [dict get $device name] has its bottom plate on $bottom, which names no unit GROUP_R<row> of the map"
        }
        set r [scan $r %d]
        if {"$group,$r" in $seen} {
            error "$who: two caps have their bottom plate on $bottom"
        }
        lappend seen $group,$r
        lappend units [dict create row $r column [dict get $place $group,$r] group $group top $top bottom $bottom]
    }
    if {[llength $units] != [dict size $place]} {
        error "$who: the subcircuit has [llength $units] caps, the map [dict size $place] units"
    }
    return $units
}

# LAYOUT (plain Tcl)
# Returns the plan that draw_mim paints: leaves, met4 and met3 wires, via3, labels and the outline, in db.
proc stenmag::mim_layout {who params units} {
    set leaf [mag_read [leaf_path mim_unit]]
    lassign [mag_bbox $leaf] - - width leaf_height
    set capm [lindex [dict get [dict get $leaf layers] mimcap] 0]
    lassign $capm - capm_bottom - capm_top
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set dummies [dict get $params dummies]
    set pitch [db [dict get $params row_pitch] "$who: row_pitch"]
    if {$pitch % [pitch y] || $pitch < $leaf_height} {
        error "$who: row_pitch [dict get $params row_pitch] um is not whole placement steps of at least [um $leaf_height] um"
    }
    set py [pitch y]
    set m3 [track_pitch met3]
    set track [dict create]
    set nets [unique [lmap unit [lsort -integer -index 1 [lmap u $units {list $u [dict get $u row]}]] {dict get [lindex $unit 0] top}]]
    if {[llength $nets] > 2} {
        error "$who: the units have [llength $nets] top plates ([join $nets {, }]); the array routes two"
    }
    foreach net $nets offset {368 552} {
        dict set track $net $offset
    }
    set total [expr {$rows + 2 * $dummies}]
    set height [expr {($total - 1) * $pitch + $leaf_height}]
    set row_y [list apply {{pitch dummies r} {expr {($r + $dummies) * $pitch}}} $pitch $dummies]

    set plan [dict create leaves {} met2 {} met4 {} met3 {} via3 {} labels {} width [expr {$columns * $width}] height $height]

    # LEAVES AND BOTTOM PINS
    set pads [dict get $params pads]
    set centre [lindex [kit mim_pads] 0]
    foreach unit $units {
        set r [dict get $unit row]
        set c [dict get $unit column]
        set x [expr {$c * $width}]
        set y [{*}$row_y $r]
        set step [expr {$pads eq "centre" ? $centre : [lindex $pads $r $c]}]
        dict lappend plan leaves [list [kit mim_pads $step] u${r}_$c $x $y]
        # The pin's label stands on a pad of the array's own over the unit's via2 pad, so that the pin is
        # a shape of the array.
        set pad [expr {$x + $step * [pitch x]}]
        dict lappend plan met2 [list [expr {$pad - 28}] [expr {$y + 99}] [expr {$pad + 28}] [expr {$y + 173}]]
        dict lappend plan labels [list met2 [dict get $unit bottom] $pad [expr {$y + 136}] inout signal]
    }
    for {set d 0} {$d < $dummies} {incr d} {
        foreach r [list [expr {-1 - $d}] [expr {$rows + $d}]] {
            set y [{*}$row_y $r]
            for {set c 0} {$c < $columns} {incr c} {
                dict lappend plan leaves [list mim_dummy d[expr {$r + $dummies}]_$c [expr {$c * $width}] $y]
            }
            # The dummies of a row share one met4 strap, which is their VSS pin.
            set strap [expr {$y + 484}]
            dict lappend plan met4 [list h $strap 368 [expr {($columns - 1) * $width + 368}]]
            dict lappend plan labels [list met4 VSS 368 $strap inout ground]
        }
    }

    # TOP PLATES
    # A net runs on its own track up through its units, one a row. Where it changes column between two
    # rows it jogs across the gap on met4, below the other net's jog, which crosses it on met3 at least
    # the capm.11 space from both rows' caps.
    set reach [expr {[db [rule via3 size]] / 2 + [db [lindex [rule via3 enclosure below] 0]]}]
    set clear [db 1.34]
    set half4 [half_width met4]
    set space4 [db [rule met4 space]]
    set steps [dict create]
    foreach net $nets {
        set chain [lsort -integer -index 0 [lmap unit $units {
            expr {[dict get $unit top] eq $net ? [list [dict get $unit row] [dict get $unit column]] : [continue]}
        }]]
        set first [lindex $chain 0]
        dict lappend plan labels [list met4 $net [expr {[lindex $first 1] * $width + [dict get $track $net]}] \
                                      [expr {[{*}$row_y [lindex $first 0]] + 484}] inout signal]
        foreach here [lrange $chain 0 end-1] next [lrange $chain 1 end] {
            lassign $here r a
            lassign $next r2 b
            if {$r2 != $r + 1} {
                error "$who: $net has units in rows $r and $r2; its plate climbs one row at a time"
            }
            dict set steps $r $net [list [expr {$a * $width + [dict get $track $net]}] [expr {$b * $width + [dict get $track $net]}]]
        }
    }

    # GAPS
    # Where both nets change column, the met3 crossing goes to each net in turn, so that the two plates
    # carry equal wiring.
    set turn 0
    dict for {r moves} $steps {
        set low [expr {[{*}$row_y $r] + 484}]
        set high [expr {[{*}$row_y [expr {$r + 1}]] + 484}]
        set below [expr {[{*}$row_y $r] + $capm_top}]
        set above [expr {[{*}$row_y [expr {$r + 1}]] + $capm_bottom}]
        set cross [ceil_to [expr {$below + $clear + $reach}] $m3]
        if {$cross + $reach + $clear > $above} {
            error "$who: the gap between rows $r and [expr {$r + 1}] has no met3 track [um $clear] um clear of both rows' caps"
        }
        set movers [lmap {net xs} $moves {expr {[lindex $xs 0] != [lindex $xs 1] ? $net : [continue]}}]
        set under [lindex $movers [expr {[llength $movers] == 1 ? 0 : 1 - $turn}]]
        if {[llength $movers] == 2} {
            set turn [expr {1 - $turn}]
        }
        foreach {net xs} $moves {
            lassign $xs xa xb
            if {$xa == $xb} {
                dict lappend plan met4 [list v $xa $low $high]
                continue
            }
            # Another net's track inside this net's span would be crossed, so the jog goes on met3.
            set crossed 0
            foreach {other others} $moves {
                if {$other ne $net} {
                    foreach x $others {
                        if {$x > min($xa, $xb) && $x < max($xa, $xb)} {
                            set crossed 1
                        }
                    }
                }
            }
            set metal [expr {$crossed && $net eq $under ? "met3" : "met4"}]
            if {$metal eq "met3"} {
                set y $cross
            } else {
                # The met4 jog passes below the other net's vertical that climbs from the met3 track,
                # or above the one that ends there, whichever stands within the jog.
                set y [expr {$cross - 150}]
                foreach {other others} $moves {
                    lassign $others oa ob
                    if {$other ne $net && !($ob > min($xa, $xb) && $ob < max($xa, $xb)) && $oa > min($xa, $xb) && $oa < max($xa, $xb)} {
                        set y [expr {$cross + 150}]
                    }
                }
                if {$y - $half4 - $space4 < [{*}$row_y $r] + 768 || $y + $half4 + $space4 > [{*}$row_y [expr {$r + 1}]] + 200} {
                    error "$who: the met4 jog of $net between rows $r and [expr {$r + 1}] finds no room in the gap"
                }
            }
            dict lappend plan met4 [list v $xa $low $y] [list v $xb $y $high]
            if {$metal eq "met4"} {
                dict lappend plan met4 [list h $y $xa $xb]
            } else {
                dict lappend plan met3 [list $y $xa $xb]
                dict lappend plan via3 [list $xa $y] [list $xb $y]
            }
        }
    }
    return $plan
}

# DRAWING (Magic)
proc stenmag::draw_mim {cellname plan properties} {
    fresh_cell $cellname
    foreach leaf [dict get $plan leaves] {
        lassign $leaf name instance x y
        place_cell $name $instance $x $y
        select clear
    }
    foreach pad [dict get $plan met2] {
        paint_box met2 {*}$pad
    }
    set half [half_width met4]
    foreach wire [dict get $plan met4] {
        lassign $wire way a b c
        if {$way eq "v"} {
            wire met4 $a $b $c
        } else {
            # A jog across a gap runs against met4's direction, from track to track.
            paint_box met4 [expr {min($b, $c) - $half}] [expr {$a - $half}] [expr {max($b, $c) + $half}] [expr {$a + $half}]
        }
    }
    foreach wire [dict get $plan met3] {
        wire met3 {*}$wire
    }
    foreach place [dict get $plan via3] {
        via via3 {*}$place
    }
    set pins {}
    set index 0
    set done {}
    foreach label [dict get $plan labels] {
        lassign $label layer name x y direction use
        if {$name in $done} {
            # A second piece of a net already made a port carries a label only.
            box values ${x}i ${y}i ${x}i ${y}i
            label $name c [kit magic layers $layer]
            continue
        }
        pin $layer $name [incr index] $x $y $direction $use
        lappend done $name
        lappend pins [list $name $direction $use inside]
    }
    property stenmag_primitive mimarray
    dict for {key value} $properties {
        property $key $value
    }
    set_bbox [list 0 0 [dict get $plan width] [ceil_to [dict get $plan height] [pitch y]]]
    select clear
    save_cell $cellname
    return $pins
}

proc stenmag::mimarray {cellname params subckt} {
    set who "mimarray $cellname"
    set params [check_params mimarray $cellname $params]
    set netlist [read_subckt {*}$subckt]
    if {[dict get $netlist name] ne $cellname} {
        error "$who: the subcircuit is named [dict get $netlist name]"
    }
    foreach device [dict get $netlist devices] {
        if {[dict get $device model] ne "[kit model_prefix]cap_mim_m3_1"} {
            error "$who: [dict get $device name] is a [dict get $device model]; a MiM array takes cap_mim_m3_1"
        }
        foreach key {w l} {
            if {abs([dict get $device $key] - [dict get $params $key]) > 1e-9} {
                error "$who: [dict get $device name] has $key [dict get $device $key], the params ask for [dict get $params $key]"
            }
        }
    }
    set map [mim_map $params $who]
    set units [mim_units $map [dict get $netlist devices] $who]
    set plan [mim_layout $who $params $units]
    return [draw_mim $cellname $plan [dict create stenmag_groups [lmap row $map {list {*}$row}] stenmag_ring none stenmag_matched {}]]
}
