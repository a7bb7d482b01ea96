# BY NAME
# subckt is a file that holds the cell's subcircuit alone, or a file and the subcircuit's name in it.
proc stenmag::primitive {name cellname params subckt} {
    variable primitives
    if {![dict exists $primitives $name]} {
        error "$name $cellname: no such primitive"
    }
    return [[primitive_fact $name proc] $cellname $params $subckt]
}

# UNIT PRIMITIVES
# Each device is a dict of drain, gate, source and body nets, numbered as the pattern numbers them.

proc stenmag::unit_bands {params rows devices who} {
    set kinds [leaves_of [dict get $params device]]
    set l [dict get $params l]
    set widest [tcl::mathfunc::max {*}[lmap device $devices {dict get $device w}]]

    # A narrower unit rises by half the difference in W, so that every gate centres on one line. The
    # rise must be whole placement steps, or the centroids could not meet.
    set raises [lmap device $devices {
        set half [expr {([db $widest] - [db [dict get $device w]]) / 2.0}]
        if {$half != int($half) || int($half) % [pitch y]} {
            error "$who: w [dict get $device w] and $widest um differ by [um [expr {round(2 * $half)}]] um, not a multiple\
                of [um [expr {2 * [pitch y]}]] um, so their gates cannot centre on one line"
        }
        expr {int($half)}
    }]
    set units [lmap device $devices {leaf_sized [dict get $kinds unit] [dict get $device w] $l $who}]
    set dummy [leaf_sized [dict get $kinds dummy] $widest $l $who]
    set tap [tap_plan [dict get $kinds tap]]
    set body [dict get [lindex $devices 0] body]
    set per_unit [expr {[dict exists $params fingers] ? [dict get $params fingers] / 2 : 1}]
    set dummies [expr {[dict exists $params dummies] ? [dict get $params dummies] : 0}]

    set ends {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend ends [leaf_item dummy $dummy [dict create B $body]]
    }
    set drains {}
    set gates {}
    set sources {}
    foreach device $devices {
        lappend drains [dict get $device drain]
        lappend gates [dict get $device gate]
        lappend sources [dict get $device source]
    }

    set bands {}
    foreach row [lreverse $rows] {
        set items [list [leaf_item tap $tap [dict create B $body]] {*}$ends]
        foreach index $row {
            set device [lindex $devices $index]
            set nets [dict create S [dict get $device source] D [dict get $device drain] G [dict get $device gate]]
            for {set i 0} {$i < $per_unit} {incr i} {
                lappend items [leaf_item unit [lindex $units $index] $nets unit$index 0 [lindex $raises $index]]
            }
        }
        lappend items {*}$ends [leaf_item tap $tap [dict create B $body]]
        lappend bands [dict create device [dict get $params device] body $body items $items]
    }
    return $bands
}

# Read and check the subcircuit against the params, and return its devices in subcircuit order
proc stenmag::unit_devices {primitive cellname params subckt count} {
    set who "$primitive $cellname"
    set netlist [read_subckt {*}$subckt]
    if {[dict get $netlist name] ne $cellname} {
        error "$who: the subcircuit is named [dict get $netlist name]"
    }
    set devices [device_groups $netlist $params $who]
    if {[llength $devices] != $count} {
        error "$who: the subcircuit has [llength $devices] devices, a $primitive has $count"
    }
    foreach device $devices {
        if {[dict get $device body] ni [dict get $netlist ports]} {
            error "$who: the body net [dict get $device body] is not a port of the subcircuit"
        }
    }
    return [list $devices [dict get $netlist ports]]
}

proc stenmag::check_fingers {devices params who} {
    set per_unit [expr {[dict exists $params fingers] ? [dict get $params fingers] : 2}]
    foreach device $devices count [dict get $params units] {
        set want [expr {$count * $per_unit}]
        if {[dict get $device fingers] != $want} {
            error "$who: device [dict get $device drain] has [dict get $device fingers] fingers, the params give $want"
        }
    }
}

proc stenmag::same_nets {devices keys who} {
    foreach key $keys {
        set values [lsort -unique [lmap device $devices {dict get $device $key}]]
        if {[llength $values] != 1} {
            error "$who: the devices have different ${key}s ([join $values {, }])"
        }
    }
}

proc stenmag::build_unit {primitive cellname params devices ports matched {roles {}}} {
    set who "$primitive $cellname"
    check_fingers $devices $params $who
    if {[dict exists $params pattern]} {
        set rows [arrange [dict get $params pattern] [dict get $params units] $who]
    } else {
        set rows [list [lrepeat [lindex [dict get $params units] 0] 0]]
    }
    set bands [unit_bands $params $rows $devices $who]
    set centred [expr {[llength $devices] == 2 ? {0 1} : {}}]
    return [draw_bands $primitive $cellname $params $bands $ports $matched $roles \
                [dict create stenmag_rows $rows stenmag_matched $centred]]
}

# DIFFERENTIAL PAIR
proc stenmag::diffpair {cellname params subckt} {
    set who "diffpair $cellname"
    set params [check_params diffpair $cellname $params]
    lassign [unit_devices diffpair $cellname $params $subckt 2] devices ports
    same_nets $devices {source body} $who
    lassign $devices a b
    set matched [list [list [dict get $a drain] [dict get $b drain]] [list [dict get $a gate] [dict get $b gate]]]
    return [build_unit diffpair $cellname $params $devices $ports $matched]
}

# CURRENT MIRROR
# Device A is the diode, device B the output; units give the ratio.
proc stenmag::mirror {cellname params subckt} {
    set who "mirror $cellname"
    set params [check_params mirror $cellname $params]
    lassign [unit_devices mirror $cellname $params $subckt 2] devices ports
    same_nets $devices {gate source body} $who
    set diodes [lmap device $devices {expr {[dict get $device drain] eq [dict get $device gate]}}]
    if {$diodes ne {1 0}} {
        error "$who: the first device must be the diode (drain on gate) and the second the output"
    }
    return [build_unit mirror $cellname $params $devices $ports {}]
}

# CASCODE
# Device A is the lower device, whose drain is the source of device B.
proc stenmag::cascode {cellname params subckt} {
    set who "cascode $cellname"
    set params [check_params cascode $cellname $params]
    lassign [unit_devices cascode $cellname $params $subckt 2] devices ports
    same_nets $devices {body} $who
    lassign $devices a b
    if {[dict get $a drain] ne [dict get $b source]} {
        error "$who: the drain of the first device must be the source of the second"
    }
    if {[dict get $a gate] eq [dict get $b gate]} {
        error "$who: the two devices share their gate; a cascode has a gate for each"
    }
    return [build_unit cascode $cellname $params $devices $ports {}]
}

# CROSS-COUPLED PAIR
proc stenmag::crosspair {cellname params subckt} {
    set who "crosspair $cellname"
    set params [check_params crosspair $cellname $params]
    lassign [unit_devices crosspair $cellname $params $subckt 2] devices ports
    # Sources may differ, as in a StrongARM latch, whose n pair sits on the input pair's drains.
    same_nets $devices {body} $who
    lassign $devices a b
    if {[dict get $a gate] ne [dict get $b drain] || [dict get $b gate] ne [dict get $a drain]} {
        error "$who: the gate of each device must be the drain of the other"
    }
    return [build_unit crosspair $cellname $params $devices $ports [list [list [dict get $a drain] [dict get $b drain]]]]
}

# DECAP
# A MOS capacitor: gate on one supply, source, drain and body on the other.
proc stenmag::decap {cellname params subckt} {
    set who "decap $cellname"
    set params [check_params decap $cellname $params]
    lassign [unit_devices decap $cellname $params $subckt 1] devices ports
    set device [lindex $devices 0]
    if {[dict get $device drain] ne [dict get $device body] || [dict get $device source] ne [dict get $device body]} {
        error "$who: source and drain must be on the body net [dict get $device body]"
    }
    if {[dict get $device gate] eq [dict get $device body]} {
        error "$who: the gate is on the body net; the capacitor would be shorted"
    }
    set use [dict get [leaves_of [dict get $params device]] use]
    set other [expr {$use eq "ground" ? "power" : "ground"}]
    set roles [dict create [dict get $device gate] [list inout $other] [dict get $device body] [list inout $use]]
    return [build_unit decap $cellname $params $devices $ports {} $roles]
}

# DUMMY ROW
# Dummy leaves tied to the body net. The subcircuit lists their fingers, two for each leaf.
proc stenmag::dummy {cellname params subckt} {
    set who "dummy $cellname"
    set params [check_params dummy $cellname $params]
    lassign [unit_devices dummy $cellname $params $subckt 1] devices ports
    set device [lindex $devices 0]
    foreach key {drain gate source} {
        if {[dict get $device $key] ne [dict get $device body]} {
            error "$who: the $key of a dummy must be on the body net [dict get $device body]"
        }
    }
    check_fingers $devices $params $who
    set kinds [leaves_of [dict get $params device]]
    set body [dict get $device body]
    set leaf [leaf_sized [dict get $kinds dummy] [dict get $params w] [dict get $params l] $who]
    set tap [tap_plan [dict get $kinds tap]]
    set items [list [leaf_item tap $tap [dict create B $body]]]
    for {set i 0} {$i < [lindex [dict get $params units] 0]} {incr i} {
        lappend items [leaf_item dummy $leaf [dict create B $body]]
    }
    lappend items [leaf_item tap $tap [dict create B $body]]
    set bands [list [dict create device [dict get $params device] body $body items $items]]
    return [draw_bands dummy $cellname $params $bands $ports {} {} [dict create stenmag_matched {}]]
}

# SWITCH ROWS
# One diffusion row for each device type, n below p. Fingers keep the subcircuit's order, and a finger
# shares diffusion with the one before it when the two have a net in common.

# Fingers {name drain gate source} to segments of {left gate right name}, broken where no net is shared
proc stenmag::switch_chain {fingers} {
    set segments {}
    set segment {}
    set right {}
    foreach finger $fingers next [lrange $fingers 1 end] after [lrange $fingers 2 end] {
        lassign $finger name drain gate source
        # Where the next finger holds both nets, the one after it tells which of them the next finger
        # passes on, and the chain meets the next finger on the other.
        set ahead [list [lindex $next 1] [lindex $next 3]]
        set onward [list [lindex $after 1] [lindex $after 3]]
        if {$drain in $ahead && $source in $ahead && $drain ne $source} {
            set passed [lmap net $ahead {expr {$net in $onward ? $net : [continue]}}]
            if {[llength $passed] == 1} {
                set ahead [lsearch -all -inline -not -exact $ahead [lindex $passed 0]]
            }
        }
        if {$segment ne {} && $right eq $drain} {
            set left $drain
            set right $source
        } elseif {$segment ne {} && $right eq $source} {
            set left $source
            set right $drain
        } else {
            if {$segment ne {}} {
                lappend segments $segment
                set segment {}
            }
            if {$drain in $ahead && $source ni $ahead} {
                set left $source
                set right $drain
            } elseif {$source in $ahead} {
                set left $drain
                set right $source
            } else {
                set left $source
                set right $drain
            }
        }
        lappend segment [list $left $gate $right $name]
    }
    if {$segment ne {}} {
        lappend segments $segment
    }
    return $segments
}

# A switch row is a one-step tap, a free step, then its segments of one-pitch fingers, flipped in turn so that
# the gate contacts fall alternately above and below the diffusion. The first and last dummies fingers
# of the row are off devices of the subcircuit, gate and outer diffusion on the body, so that a row
# ending on a signal net never joins it to the body.
proc stenmag::switch_band {device w l dummies fingers who {invert 0}} {
    set kinds [leaves_of $device]
    set body [lsort -unique [lmap finger $fingers {lindex $finger 4}]]
    if {[llength $body] != 1} {
        error "$who: the $device fingers have different bodies ([join $body {, }])"
    }
    if {[llength $fingers] < 2 * $dummies + 1} {
        error "$who: the $device row has [llength $fingers] fingers, too few for $dummies dummy fingers at each end and a device"
    }
    set ends [concat [lrange $fingers 0 [expr {$dummies - 1}]] [lrange $fingers end-[expr {$dummies - 1}] end]]
    foreach finger $ends {
        lassign $finger name - gate
        if {$gate ne $body} {
            error "$who: the $device row must begin and end with $dummies off dummy finger[expr {$dummies > 1 ? {s} : {}}]\
                with the gate on $body, and $name has its gate on $gate"
        }
    }
    set leaf [leaf_sized [dict get $kinds switch] $w $l $who]
    set tap [tap_plan [dict get $kinds switch_tap]]
    set px [pitch x]

    set segments [switch_chain [lmap finger $fingers {lrange $finger 0 3}]]
    set outer [list [lindex $segments 0 0 0] [lindex $segments end end 2]]
    if {[lsort -unique $outer] ne [list $body]} {
        error "$who: the $device row ends on [join [lsort -unique $outer] { and }]; its dummy fingers must have\
            their outer diffusion on $body"
    }
    set names [lmap finger $ends {lindex $finger 0}]
    set items [list [leaf_item tap $tap [dict create B $body]] [space_item $px]]
    set first 1
    foreach segment $segments {
        # Two free steps keep the diffusions of neighbouring segments apart.
        if {!$first} {
            lappend items [space_item [expr {2 * $px}]]
        }
        set first 0
        # The last finger of the row stands unflipped, so that the body contacts of the right dummy
        # lie above the row, away from the tap's below it.
        set flip [expr {($segment eq [lindex $segments end] ? ([llength $segment] - 1) % 2 : 0) ^ $invert}]
        foreach finger $segment {
            lassign $finger left gate right name
            set kind [expr {$name in $names ? "dummy" : "switch"}]
            lappend items [leaf_item $kind $leaf [dict create S $left D $right G $gate] $kind $flip]
            set flip [expr {!$flip}]
        }
    }
    # The last finger's diffusion and contact reach past its column, so a free step closes the row.
    lappend items [space_item $px]
    return [dict create device $device body $body items $items]
}

proc stenmag::switch_row {cellname params subckt} {
    set who "switch $cellname"
    set params [check_params switch $cellname $params]
    set netlist [read_subckt {*}$subckt]
    if {[dict get $netlist name] ne $cellname} {
        error "$who: the subcircuit is named [dict get $netlist name]"
    }
    set fingers [dict create nfet_01v8 {} pfet_01v8 {}]
    foreach device [dict get $netlist devices] {
        set model [dict get $device model]
        set type [string map [list [kit model_prefix] {}] $model]
        if {![dict exists $fingers $type]} {
            error "$who: [dict get $device name] is a $model; a switch row takes nfet_01v8 and pfet_01v8"
        }
        set w [dict get $params [expr {$type eq "nfet_01v8" ? "wn" : "wp"}]]
        foreach {key want} [list w $w l [dict get $params l]] {
            if {abs([dict get $device $key] - $want) > 1e-9} {
                error "$who: [dict get $device name] has $key [dict get $device $key], the params ask for $want"
            }
        }
        lassign [dict get $device nets] drain gate source body
        dict lappend fingers $type [list [dict get $device name] $drain $gate $source $body]
    }
    # Each row may start its flips either way; every choice is laid out and the smallest cell is kept.
    set choices {{}}
    foreach type {nfet_01v8 pfet_01v8} key {wn wp} {
        if {[dict get $fingers $type] eq {}} {
            continue
        }
        set rows {}
        foreach invert {0 1} {
            lappend rows [switch_band $type [dict get $params $key] [dict get $params l] [dict get $params dummies] \
                              [dict get $fingers $type] $who $invert]
        }
        set choices [concat {*}[lmap choice $choices {lmap row $rows {concat $choice [list $row]}}]]
    }
    set bands [lindex $choices 0]
    set roles {}
    if {$bands eq {}} {
        error "$who: the subcircuit has no devices"
    }
    set bodies [lmap band $bands {dict get $band body}]
    foreach port [dict get $netlist ports] {
        if {$port in $bodies} {
            continue
        }
        set gate 0
        set contact 0
        foreach band $bands {
            foreach item [dict get $band items] {
                if {[dict get $item kind] eq "space"} {
                    continue
                }
                dict for {role net} [dict get $item nets] {
                    if {$net eq $port} {
                        set gate [expr {$gate || $role eq "G"}]
                        set contact [expr {$contact || $role ne "G"}]
                    }
                }
            }
        }
        # A contact net of a switch row conducts either way.
        dict set roles $port [list [expr {$gate && !$contact ? "input" : "inout"}] signal]
    }
    set best {}
    foreach choice $choices {
        set plan [band_layout $who $choice [dict get $netlist ports] {} $roles none]
        set area [expr {[dict get $plan width] * [dict get $plan height]}]
        if {$best eq {} || $area < [lindex $best 0]} {
            set best [list $area $plan]
        }
    }
    return [draw_layout switch $cellname [lindex $best 1] [dict create stenmag_matched {}]]
}
