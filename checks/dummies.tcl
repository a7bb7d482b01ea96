source [file join [file dirname [info script]] common.tcl]

# LEAF KINDS
# A leaf with gate area is a dummy when its only port is B, or when it is an off finger, as the end fingers
# of a switch row are; else it is a device. Its device type comes from its gate layer. A leaf without gate
# area is a tap when it has a B port. Ring segments, corners and ties carry no port and are passed over.
proc leaf_kind {cell off} {
    set types [lsort -unique [lmap shape [checks::flat $cell [dict keys [stenmag::kit gates]]] {lindex $shape 0}]]
    set ports [lsort -unique [lmap label [dict get $cell labels] {lindex $label end}]]
    if {$types eq {}} {
        return [list [expr {"B" in $ports ? "tap" : {}}] {}]
    }
    set type [join [lmap type $types {stenmag::kit gates $type}] +]
    if {$ports eq {B} || $off} {
        return [list dummy $type]
    }
    # A switch row may break its diffusion between segments and a unit row may not, so the two are told
    # apart by the leaf's name.
    if {[string match switch_* [dict get $cell name]]} {
        return [list switch $type]
    }
    return [list unit $type]
}

# OFF FINGERS
# An off finger's gate reaches only body nets, those of the B ports of the primitive's taps. Returns the
# off instances and the problems met in finding them.
proc off_fingers {top block} {
    set gates [dict keys [stenmag::kit gates]]
    set nets [checks::nets $top]
    set tapped 0
    set body {}
    dict for {instance use} [dict get $top uses] {
        set cell [checks::subcell $top $instance]
        if {[dict exists $nets pins $instance,B] && [checks::flat $cell $gates] eq {}} {
            set tapped 1
            lappend body {*}[dict get $nets pins $instance,B]
        }
    }
    if {!$tapped && $block ne {}} {
        return [off_in_block $top $block]
    }
    set off {}
    dict for {instance use} [dict get $top uses] {
        set gate [expr {[dict exists $nets pins $instance,G] ? [dict get $nets pins $instance,G] : {}}]
        if {$gate ne {} && [lmap id $gate {expr {$id in $body ? [continue] : $id}}] eq {}} {
            lappend off $instance
        }
    }
    return [list $off {}]
}

# A primitive without taps of its own has its body in the block around it, as the driver rows of cim_row
# have theirs in the latch leaf. The block is flattened and its nets traced through every wire and leaf.
# A finger is off when, in every placement of the primitive, its gate reaches only nets that hold the
# block's tap diffusion of the finger's body, p taps for nfet_01v8 and n taps for pfet_01v8.
proc off_in_block {top block} {
    set gates [dict keys [stenmag::kit gates]]
    set flat [checks::flat_nets $block]
    set placements [checks::placements $block $top]
    set bodies [dict create]
    dict for {kind device} [stenmag::kit ring_device] {
        set taps [stenmag::kit taps $kind]
        dict set bodies $device [dict create kind $kind nets [lsort -unique [lmap type [dict get $flat types] id [dict get $flat net] {
            expr {$type in $taps ? $id : [continue]}
        }]]]
    }
    set off {}
    set untapped {}
    dict for {instance use} [dict get $top uses] {
        set cell [checks::subcell $top $instance]
        set types [lsort -unique [lmap shape [checks::flat $cell $gates] {stenmag::kit gates [lindex $shape 0]}]]
        set ports [lsort -unique [lmap label [dict get $cell labels] {lindex $label end}]]
        if {[llength $types] != 1 || $ports eq {B}} {
            continue
        }
        set body [dict get $bodies $types nets]
        if {$body eq {}} {
            dict set untapped $types [dict get $bodies $types kind]
            continue
        }
        set reached [expr {[llength $placements] > 0}]
        foreach placement $placements {
            set gate [checks::port_nets $flat $cell G [checks::compose $placement [dict get $use transform]]]
            if {$gate eq {} || [lmap id $gate {expr {$id in $body ? [continue] : $id}}] ne {}} {
                set reached 0
                break
            }
        }
        if {$reached} {
            lappend off $instance
        }
    }
    set problems {}
    dict for {type kind} $untapped {
        lappend problems "has no taps of its own and block [dict get $block name] draws no $kind tap for the body of its $type fingers"
    }
    return [list $off $problems]
}

# BLOCKS
# A block's primitives are judged each with the block around it, where a primitive without taps finds
# its body.
proc judge {top} {
    if {[dict exists [dict get $top properties] stenmag_block]} {
        return [checks::each_primitive $top [list judge_rows $top]]
    }
    return [judge_rows {} $top]
}

# ROWS
# A row is the leaves whose placed outlines overlap in y, since a narrower unit stands raised in its band;
# it is keyed by the lowest y of its outlines.
proc judge_rows {block top} {
    set properties [dict get $top properties]
    if {[dict exists $properties stenmag_primitive] && [dict get $properties stenmag_primitive] eq "mimarray"} {
        return [mim_columns $top]
    }
    lassign [off_fingers $top $block] off problems
    set leaves {}
    dict for {instance use} [dict get $top uses] {
        set leaf [dict get $use cell]
        lassign [leaf_kind [checks::subcell $top $instance] [expr {$instance in $off}]] kind type
        if {$kind eq {}} {
            continue
        }
        lassign [checks::outline $top $instance] x1 y1 x2 y2
        lappend leaves [dict create x1 $x1 x2 $x2 y1 $y1 y2 $y2 kind $kind type $type instance $instance leaf $leaf]
    }
    set rows [dict create]
    set key {}
    set reach {}
    foreach item [lsort -real -command {apply {{a b} {expr {[dict get $a y1] < [dict get $b y1] ? -1 : [dict get $a y1] > [dict get $b y1]}}}} $leaves] {
        if {$key eq {} || [dict get $item y1] >= $reach} {
            set key [dict get $item y1]
            set reach [dict get $item y2]
        }
        set reach [expr {max($reach, [dict get $item y2])}]
        dict lappend rows $key $item
    }
    if {[dict size $rows] == 0} {
        return [list "holds no leaf instances"]
    }

    foreach y [lsort -real [dict keys $rows]] {
        set row [lsort -command by_x [dict get $rows $y]]
        set devices [lsearch -all -regexp [lmap item $row {dict get $item kind}] {^(unit|switch)$}]
        if {$devices eq {}} {
            continue
        }
        set at "row at y [checks::um $top $y] um"
        set types [lsort -unique [lmap i $devices {dict get [lindex $row $i] type}]]
        if {[llength $types] > 1} {
            lappend problems "$at: holds [join $types { and }] devices in one row"
            continue
        }
        set type [lindex $types 0]

        # ROW ENDS
        foreach end {left right} index [list [lindex $devices 0] [lindex $devices end]] side {-1 1} {
            set device [lindex $row $index]
            set neighbour [lindex $row [expr {$index + $side}]]
            if {$neighbour eq {} || [dict get $neighbour kind] ne "dummy"} {
                lappend problems "$at: the $end end is [dict get $device instance] ([dict get $device leaf])\
                    at x [checks::um $top [dict get $device x1]] um, not a dummy"
                continue
            }
            set dummy "the $end dummy [dict get $neighbour instance] ([dict get $neighbour leaf])"
            set gap [expr {$side < 0 ? [dict get $device x1] - [dict get $neighbour x2] \
                                     : [dict get $neighbour x1] - [dict get $device x2]}]
            if {$gap != 0} {
                set limit "not abutting it"
                lappend problems "$at: $dummy is [checks::um $top [expr {abs($gap)}]] um\
                    [expr {$gap < 0 ? "into" : "away from"}] [dict get $device instance], $limit"
            }
            if {[dict get $neighbour type] ne $type} {
                lappend problems "$at: $dummy is [dict get $neighbour type], the row's devices are $type"
            }
        }

        # GAPS
        foreach i [lrange $devices 0 end-1] j [lrange $devices 1 end] {
            set a [lindex $row $i]
            set b [lindex $row $j]
            if {[dict get $a kind] eq "switch" && [dict get $b kind] eq "switch"} {
                continue
            }
            set gap [expr {[dict get $b x1] - [dict get $a x2]}]
            if {$gap != 0} {
                lappend problems "$at: [dict get $a instance] and [dict get $b instance] do not abut\
                    ([dict get $a instance] ends at x [checks::um $top [dict get $a x2]] um,\
                    [dict get $b instance] starts at x [checks::um $top [dict get $b x1]] um)"
            }
        }
    }
    return $problems
}

# MIM COLUMNS
# Every column of MiM units starts and ends with a dummy unit, a cap leaf without a B port, one row pitch
# from its neighbour, as the units stand from each other.
proc mim_columns {top} {
    set columns [dict create]
    dict for {instance use} [dict get $top uses] {
        set cell [checks::subcell $top $instance]
        if {[checks::flat $cell mimcap] eq {}} {
            continue
        }
        set kind [expr {"B" in [lmap label [dict get $cell labels] {lindex $label end}] ? "unit" : "dummy"}]
        lassign [checks::outline $top $instance] x1 y1 x2 y2
        dict lappend columns $x1 [dict create y1 $y1 y2 $y2 kind $kind instance $instance leaf [dict get $use cell]]
    }
    if {[dict size $columns] == 0} {
        return [list "holds no MiM units"]
    }
    set problems {}
    foreach x [lsort -real [dict keys $columns]] {
        set column [lsort -command {apply {{a b} {expr {[dict get $a y1] < [dict get $b y1] ? -1 : [dict get $a y1] > [dict get $b y1]}}}} [dict get $columns $x]]
        set at "column at x [checks::um $top $x] um"
        set units [lsearch -all -exact [lmap item $column {dict get $item kind}] unit]
        if {$units eq {}} {
            continue
        }
        set pitches [lsort -unique [lmap a [lrange $column 0 end-1] b [lrange $column 1 end] {expr {[dict get $b y1] - [dict get $a y1]}}]]
        foreach end {bottom top} index [list [lindex $units 0] [lindex $units end]] side {-1 1} {
            set unit [lindex $column $index]
            set neighbour [lindex $column [expr {$index + $side}]]
            if {$neighbour eq {} || [dict get $neighbour kind] ne "dummy"} {
                lappend problems "$at: the $end end is [dict get $unit instance] ([dict get $unit leaf]) at y\
                    [checks::um $top [dict get $unit y1]] um, not a dummy"
            }
        }
        if {[llength $pitches] > 1} {
            lappend problems "$at: its units and dummies stand [join [lmap p $pitches {checks::um $top $p}] { and }] um apart, not at one row pitch"
        }
    }
    return $problems
}

proc by_x {a b} {
    expr {[dict get $a x1] < [dict get $b x1] ? -1 : [dict get $a x1] > [dict get $b x1]}
}

checks::main dummies judge $argv
