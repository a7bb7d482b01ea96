# PARAMETERS
# Every value is held to its table before anything is drawn, so a refused request writes nothing.

namespace eval stenmag {
    variable tables [dict create \
        device {nfet_01v8 pfet_01v8} \
        pattern {ABAB ABBA cc} \
        ring {none p n}]
    variable keys [dict create \
        diffpair {device w l units fingers pattern dummies ring}]
}

proc stenmag::whole {value low high} {
    return [expr {[string is integer -strict $value] && $value >= $low && $value <= $high}]
}

proc stenmag::check_params {primitive cellname params} {
    variable tables
    variable keys
    set who "$primitive $cellname"
    if {![dict exists $keys $primitive]} {
        error "$who: no such primitive"
    }
    if {[catch {dict size $params}]} {
        error "$who: params is not a dict"
    }
    set wanted [dict get $keys $primitive]
    foreach key [dict keys $params] {
        if {$key ni $wanted} {
            error "$who: unknown key '$key' (keys: [join $wanted {, }])"
        }
    }
    foreach key $wanted {
        if {![dict exists $params $key]} {
            error "$who: missing key '$key'"
        }
    }
    foreach key {device pattern ring} {
        set value [dict get $params $key]
        if {$value ni [dict get $tables $key]} {
            error "$who: $key '$value' is not one of [join [dict get $tables $key] {, }]"
        }
    }
    foreach {key high} {w 20 l 8} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0 || $value > $high} {
            error "$who: $key '$value' is not a size above 0 and at most $high um"
        }
        db $value "$who: $key"
    }
    set units [dict get $params units]
    if {[llength $units] == 1} {
        set units [list $units $units]
    }
    if {[llength $units] != 2} {
        error "$who: units '[dict get $params units]' needs one count or one for each of the 2 devices"
    }
    foreach count $units {
        if {![whole $count 1 64]} {
            error "$who: units '$count' is not a whole number from 1 to 64"
        }
    }
    set fingers [dict get $params fingers]
    if {![whole $fingers 2 8] || $fingers % 2} {
        error "$who: fingers '$fingers' is not an even number from 2 to 8 (the unit leaf is one finger pair)"
    }
    if {![whole [dict get $params dummies] 1 4]} {
        error "$who: dummies '[dict get $params dummies]' is not a whole number from 1 to 4"
    }
    set device [dict get $params device]
    set ring [dict get $params ring]
    if {($device eq "nfet_01v8" && $ring eq "n") || ($device eq "pfet_01v8" && $ring eq "p")} {
        error "$who: ring $ring does not tie the body of $device"
    }
    dict set params units $units
    return $params
}

# SUBCIRCUIT
# The subcircuit names the nets; the params say how to draw them. Both must agree on every device.

proc stenmag::read_subckt {path} {
    if {![file readable $path]} {
        error "stenmag: cannot read subcircuit $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    # SPICE continuation lines
    regsub -all {\n\+} $text { } text
    set name {}
    set ports {}
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set original [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$name ne {}} {
                    error "stenmag: $path line $number: a second .subckt"
                }
                set name [lindex $original 1]
                set ports [lrange $original 2 end]
            }
            .ends {
                if {$name eq {}} {
                    error "stenmag: $path line $number: .ends without .subckt"
                }
                return [dict create name $name ports $ports devices $devices]
            }
            x* - m* {
                if {$name eq {}} {
                    error "stenmag: $path line $number: a device outside the subcircuit"
                }
                set fields [lrange $original 1 end]
                set nets [lrange $fields 0 3]
                set model [lindex $fields 4]
                set sizes [dict create]
                foreach pair [lrange $fields 5 end] {
                    if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                        error "stenmag: $path line $number: unreadable parameter '$pair'"
                    }
                    dict set sizes [string tolower $key] $value
                }
                if {[llength $nets] != 4 || $model eq {} || ![dict exists $sizes w] || ![dict exists $sizes l]} {
                    error "stenmag: $path line $number: a device needs drain, gate, source, body, model, w and l"
                }
                if {[dict exists $sizes m] || [dict exists $sizes nf]} {
                    error "stenmag: $path line $number: write each finger as its own device, without m or nf"
                }
                lappend devices [dict create name [lindex $original 0] nets $nets model $model \
                                     w [dict get $sizes w] l [dict get $sizes l]]
            }
            default {
                error "stenmag: $path line $number: unreadable line '$line'"
            }
        }
    }
    error "stenmag: $path has no complete .subckt"
}

# Group the fingers of a subcircuit by drain and gate, in order of first appearance
proc stenmag::device_groups {subckt params who} {
    set groups [dict create]
    set order {}
    set model sky130_fd_pr__[dict get $params device]
    foreach device [dict get $subckt devices] {
        lassign [dict get $device nets] drain gate source body
        if {[dict get $device model] ne $model} {
            error "$who: [dict get $device name] is a [dict get $device model], the params ask for $model"
        }
        foreach key {w l} {
            if {abs([dict get $device $key] - [dict get $params $key]) > 1e-9} {
                error "$who: [dict get $device name] has $key [dict get $device $key], the params ask for [dict get $params $key]"
            }
        }
        set key [list $drain $gate]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create drain $drain gate $gate source $source body $body fingers 0]
        }
        if {$source ne [dict get $groups $key source] || $body ne [dict get $groups $key body]} {
            error "$who: [dict get $device name] differs in source or body from the other fingers of its device"
        }
        dict set groups $key fingers [expr {[dict get $groups $key fingers] + 1}]
    }
    set result {}
    foreach key $order {
        lappend result [dict get $groups $key]
    }
    return $result
}

# DIFFERENTIAL PAIR
proc stenmag::diffpair {cellname params subckt} {
    set who "diffpair $cellname"
    set params [check_params diffpair $cellname $params]
    set netlist [read_subckt $subckt]
    if {[dict get $netlist name] ne $cellname} {
        error "$who: the subcircuit is named [dict get $netlist name]"
    }
    set devices [device_groups $netlist $params $who]
    if {[llength $devices] != 2} {
        error "$who: the subcircuit has [llength $devices] devices, a pair has 2"
    }
    lassign $devices a b
    foreach key {source body} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            error "$who: the two devices have different ${key}s"
        }
    }
    foreach device $devices count [dict get $params units] {
        set want [expr {$count * [dict get $params fingers]}]
        if {[dict get $device fingers] != $want} {
            error "$who: device [dict get $device drain] has [dict get $device fingers] fingers, the params give $want"
        }
    }
    set rows [arrange [dict get $params pattern] [dict get $params units] $who]
    set nets [dict create \
        source [dict get $a source] body [dict get $a body] \
        drains [list [dict get $a drain] [dict get $b drain]] \
        gates [list [dict get $a gate] [dict get $b gate]]]
    foreach net [concat [dict values $nets]] {
        foreach one $net {
            if {$one ni [dict get $netlist ports]} {
                error "$who: net $one is not a port of the subcircuit"
            }
        }
    }
    return [draw_rows diffpair $cellname $params $rows $nets [dict get $netlist ports]]
}

# ROWS OF LEAVES (Magic)
# Each row is a band: drain, body and source tracks below the leaves, gate tracks above,
# and one free track before the next band. Met2 straps join the bands and leave at the top edge.

proc stenmag::body_leaves {device} {
    switch -- $device {
        nfet_01v8 {
            return [dict create unit unit_nfet dummy dummy_nfet tap tap_p use ground]
        }
        pfet_01v8 {
            return [dict create unit unit_pfet dummy dummy_pfet tap tap_n use power]
        }
    }
}

proc stenmag::draw_rows {primitive cellname params rows nets ports} {
    set who "[dict get $params device] $cellname"
    set px [pitch x]
    set py [pitch y]
    set kinds [body_leaves [dict get $params device]]
    set ring [dict get $params ring]

    # LEAVES
    set unit [leaf_sized [dict get $kinds unit] [dict get $params w] [dict get $params l] $who]
    set dummy [leaf_sized [dict get $kinds dummy] [dict get $params w] [dict get $params l] $who]
    set tap_leaf [leaf [dict get $kinds tap]]
    set tap [dict create name [dict get $kinds tap] bbox [mag_bbox $tap_leaf] ports [mag_ports $tap_leaf]]
    set per_unit [expr {[dict get $params fingers] / 2}]
    set dummies [dict get $params dummies]

    # ROW SEQUENCE
    set sequence [list [list tap {}]]
    for {set i 0} {$i < $dummies} {incr i} {
        lappend sequence [list dummy {}]
    }
    set middle {}
    foreach device [lindex $rows 0] {
        for {set i 0} {$i < $per_unit} {incr i} {
            lappend middle [list unit $device]
        }
    }
    set tail {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend tail [list dummy {}]
    }
    lappend tail [list tap {}]
    set plans [dict create unit $unit dummy $dummy tap $tap]
    set row_width 0
    foreach item [concat $sequence $middle $tail] {
        lassign [dict get [dict get $plans [lindex $item 0]] bbox] x1 - x2
        incr row_width [expr {$x2 - $x1}]
    }
    if {$ring eq "none" && $row_width / 2 > [db [rule tap distance]]} {
        error "$who: a row of [um $row_width] um needs ring p or n; taps stand only at the row ends"
    }
    set ring_x [expr {$ring eq "none" ? 0 : $px}]
    set ring_y [expr {$ring eq "none" ? 0 : $py}]
    set width [expr {$row_width + 2 * $ring_x}]
    set devices [llength [dict get $nets drains]]
    set unit_height [lindex [dict get $unit bbox] 3]

    # NEW CELL
    if {[lsearch -exact [cellname list allcells] $cellname] >= 0} {
        cellname delete $cellname
    }
    load $cellname -silent
    route_reset
    set mcon_columns {}
    set bands {}
    set y [expr {$ring_y + $py}]
    set lowest $y
    set r 0
    foreach row [lreverse $rows] {
        incr r
        set tracks [dict create]
        for {set k [expr {$devices - 1}]} {$k >= 0} {incr k -1} {
            dict set tracks drain$k $y
            incr y $py
        }
        dict set tracks body $y
        dict set tracks source [expr {$y + $py}]
        set leaf_y [expr {$y + 2 * $py}]
        set leaf_top [expr {$leaf_y + $unit_height}]
        for {set k 0} {$k < $devices} {incr k} {
            dict set tracks gate$k [expr {$leaf_top + $k * $py}]
        }
        set bottom [dict get $tracks drain[expr {$devices - 1}]]
        set top [dict get $tracks gate[expr {$devices - 1}]]
        set half [expr {[db [rule mcon size]] / 2}]

        # PLACE AND CONNECT LEAVES
        set row_items [list [list tap {}]]
        for {set i 0} {$i < $dummies} {incr i} {
            lappend row_items [list dummy {}]
        }
        foreach device $row {
            for {set i 0} {$i < $per_unit} {incr i} {
                lappend row_items [list unit $device]
            }
        }
        set row_items [concat $row_items $tail]
        set x $ring_x
        set n 0
        foreach item $row_items {
            lassign $item kind device
            set plan [dict get $plans $kind]
            place_cell [dict get $plan name] r${r}_[incr n]_$kind $x $leaf_y
            dict for {port places} [dict get $plan ports] {
                foreach place $places {
                    lassign $place px_port py_port
                    set column [expr {$x + $px_port}]
                    set at [expr {$leaf_y + $py_port}]
                    switch -- $kind/$port {
                        unit/S {
                            wire li1 $column [expr {$bottom - $half}] $at
                            via mcon $column [dict get $tracks source]
                        }
                        unit/D {
                            wire li1 $column [expr {$bottom - $half}] $at
                            via mcon $column [dict get $tracks drain$device]
                        }
                        unit/G {
                            wire li1 $column $at [expr {$top + $half}]
                            via mcon $column [dict get $tracks gate$device]
                        }
                        dummy/B - tap/B {
                            wire li1 $column [expr {[dict get $tracks body] - $half}] $at
                            via mcon $column [dict get $tracks body]
                        }
                        default {
                            error "$who: leaf [dict get $plan name] has an unexpected port $port"
                        }
                    }
                    lappend mcon_columns $column
                }
            }
            lassign [dict get $plan bbox] x1 - x2
            incr x [expr {$x2 - $x1}]
        }

        # TRACKS
        dict for {name track} $tracks {
            if {$name eq "body"} {
                wire met1 $track 0 $width
                if {$ring ne "none"} {
                    ring_tie 0 $width $track
                }
            } else {
                wire met1 $track $ring_x [expr {$ring_x + $row_width}]
            }
        }
        lappend bands $tracks
        set y [expr {$top + 2 * $py}]
    }
    set height [expr {$y - $py + $ring_y}]

    # STRAPS
    set nets_of_tracks [dict create source [dict get $nets source] body [dict get $nets body]]
    for {set k 0} {$k < $devices} {incr k} {
        dict set nets_of_tracks drain$k [lindex [dict get $nets drains] $k]
        dict set nets_of_tracks gate$k [lindex [dict get $nets gates] $k]
    }
    set columns [strap_columns $ring_x $row_width $mcon_columns $devices]
    set strap_bottom [expr {$lowest - [db [rule via1 size]] / 2 - [db [lindex [rule via1 enclosure above] 1]]}]
    foreach {track column} $columns {
        wire met2 $column $strap_bottom $height
        foreach tracks $bands {
            via via1 $column [dict get $tracks $track]
        }
    }

    # RING
    ring $ring 0 0 $width $height

    # PINS
    set pins {}
    set index 0
    foreach port $ports {
        incr index
        set track [lindex [dict keys [dict filter $nets_of_tracks value $port]] 0]
        if {$track eq {}} {
            error "$who: port $port has no track"
        }
        switch -glob -- $track {
            gate* {set direction input; set use signal}
            drain* {set direction output; set use signal}
            source {set direction inout; set use signal}
            body {set direction inout; set use [dict get $kinds use]}
        }
        set column [dict get $columns $track]
        pin met2 $port $index $column [expr {$height - [half_width met2]}] $direction $use
        lappend pins [list $port $direction $use top]
    }

    # CELL
    property stenmag_primitive $primitive
    property stenmag_rows $rows
    set_bbox [list 0 0 $width $height]
    select clear
    save_cell $cellname
    return $pins
}

# Met2 columns: matched tracks on columns mirrored about the row centre, the rest on the nearest free ones
proc stenmag::strap_columns {left row_width taken devices} {
    set px [pitch x]
    set first [expr {$left / $px + 1}]
    set last [expr {($left + $row_width) / $px - 1}]
    set sum [expr {$first + $last}]
    set free {}
    for {set c $first} {$c <= $last} {incr c} {
        if {[expr {$c * $px}] ni $taken} {
            lappend free $c
        }
    }
    set pairs {}
    foreach c $free {
        set mirror [expr {$sum - $c}]
        if {2 * $c < $sum && $mirror in $free} {
            lappend pairs [list $c $mirror]
        }
    }
    set pairs [lsort -integer -decreasing -index 0 $pairs]
    set singles [lsort -command [list apply {{sum a b} {
        expr {abs(2 * $a - $sum) - abs(2 * $b - $sum)}
    }} $sum] $free]

    set columns [dict create]
    set used {}
    foreach group {drain gate} {
        if {[llength $pairs] == 0} {
            error "stenmag: no pair of free met2 columns left for the ${group}s"
        }
        set pairs [lassign $pairs pair]
        dict set columns ${group}0 [expr {[lindex $pair 0] * $px}]
        dict set columns ${group}1 [expr {[lindex $pair 1] * $px}]
        lappend used {*}$pair
    }
    foreach track {source body} {
        foreach c $singles {
            if {$c ni $used} {
                break
            }
        }
        if {$c in $used} {
            error "stenmag: no free met2 column left for the $track"
        }
        dict set columns $track [expr {$c * $px}]
        lappend used $c
    }
    return $columns
}
