# PARAMETERS
# Every value is held to its table before anything is drawn, so a refused request writes nothing.

namespace eval stenmag {
    variable tables [dict create \
        device {nfet_01v8 pfet_01v8} \
        pattern {ABAB ABBA cc} \
        ring {none p n}]
    variable keys [dict create \
        diffpair {device w l units fingers pattern dummies ring} \
        mirror {device w l units fingers pattern dummies ring} \
        cascode {device w l units fingers pattern dummies ring} \
        crosspair {device w l units fingers pattern dummies ring} \
        decap {device w l units fingers dummies ring} \
        dummy {device w l units ring} \
        switch {wn wp l dummies ring}]
    variable device_count [dict create diffpair 2 mirror 2 cascode 2 crosspair 2 decap 1 dummy 1]
}

proc stenmag::whole {value low high} {
    return [expr {[string is integer -strict $value] && $value >= $low && $value <= $high}]
}

proc stenmag::check_params {primitive cellname params} {
    variable tables
    variable keys
    variable device_count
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
        if {$key ni $wanted} {
            continue
        }
        set value [dict get $params $key]
        set allowed [dict get $tables $key]
        # A switch row is tied by its end taps; a ring round mixed n and p rows would tie only one of them.
        if {$primitive eq "switch" && $key eq "ring"} {
            set allowed none
        }
        if {$value ni $allowed} {
            error "$who: $key '$value' is not one of [join $allowed {, }]"
        }
    }
    foreach {key high} {w 20 wn 20 wp 20 l 8} {
        if {$key ni $wanted} {
            continue
        }
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0 || $value > $high} {
            error "$who: $key '$value' is not a size above 0 and at most $high um"
        }
        db $value "$who: $key"
    }
    if {"units" in $wanted} {
        set count [dict get $device_count $primitive]
        set units [dict get $params units]
        if {$count == 2 && [llength $units] == 1} {
            set units [list $units $units]
        }
        if {[llength $units] != $count} {
            if {$count == 1} {
                error "$who: units '[dict get $params units]' needs one count"
            }
            error "$who: units '[dict get $params units]' needs one count or one for each of the 2 devices"
        }
        foreach one $units {
            if {![whole $one 1 64]} {
                error "$who: units '$one' is not a whole number from 1 to 64"
            }
        }
        dict set params units $units
    }
    if {"fingers" in $wanted} {
        set fingers [dict get $params fingers]
        if {![whole $fingers 2 8] || $fingers % 2} {
            error "$who: fingers '$fingers' is not an even number from 2 to 8 (the unit leaf is one finger pair)"
        }
    }
    if {"dummies" in $wanted && ![whole [dict get $params dummies] 1 4]} {
        error "$who: dummies '[dict get $params dummies]' is not a whole number from 1 to 4"
    }
    if {"device" in $wanted} {
        set device [dict get $params device]
        set ring [dict get $params ring]
        if {($device eq "nfet_01v8" && $ring eq "n") || ($device eq "pfet_01v8" && $ring eq "p")} {
            error "$who: ring $ring does not tie the body of $device"
        }
    }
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

# BANDS (plain Tcl)
# A band is one row of leaves with its tracks: source, drain and body nets below the leaves, gate nets
# above, and one free track before the next band. Met2 straps, one for each net, join the bands and
# leave at the top edge. An item of a band is a tap, dummy, unit or switch leaf, or a space.

proc stenmag::body_leaves {device} {
    switch -- $device {
        nfet_01v8 {
            return [dict create unit unit_nfet dummy dummy_nfet tap tap_p switch switch_n use ground]
        }
        pfet_01v8 {
            return [dict create unit unit_pfet dummy dummy_pfet tap tap_n switch switch_p use power]
        }
    }
    error "stenmag: no leaves for device '$device'"
}

proc stenmag::leaf_item {kind plan nets {label {}}} {
    if {$label eq {}} {
        set label $kind
    }
    lassign [dict get $plan bbox] x1 - x2
    return [dict create kind $kind label $label name [dict get $plan name] width [expr {$x2 - $x1}] \
                ports [dict get $plan ports] nets $nets height [lindex [dict get $plan bbox] 3]]
}

proc stenmag::space_item {width} {
    return [dict create kind space width $width]
}

proc stenmag::tap_plan {name} {
    set cell [leaf $name]
    return [dict create name $name bbox [mag_bbox $cell] ports [mag_ports $cell]]
}

# Place the items from x, and list every contact as {x side net}: side is below or above the leaves
proc stenmag::band_contacts {items x} {
    set placed {}
    set contacts {}
    foreach item $items {
        dict set item x $x
        if {[dict get $item kind] ne "space"} {
            dict for {port places} [dict get $item ports] {
                if {![dict exists $item nets $port]} {
                    error "stenmag: leaf [dict get $item name] has a port $port that the band does not connect"
                }
                set net [dict get $item nets $port]
                foreach place $places {
                    set side [expr {$port eq "G" ? "above" : "below"}]
                    lappend contacts [list [expr {$x + [lindex $place 0]}] $side $net]
                }
            }
        }
        lappend placed $item
        incr x [dict get $item width]
    }
    return [list $placed [lsort -unique $contacts]]
}

# Tracks bottom to top from the nets in order. Two neighbouring tracks whose contacts would sit on the
# same or neighbouring columns get an empty track between them: the rules dict allows no diagonal mcons.
proc stenmag::band_tracks {order contacts side} {
    set px [pitch x]
    set columns [dict create]
    foreach contact $contacts {
        lassign $contact x where net
        if {$where eq $side} {
            dict lappend columns $net $x
        }
    }
    set tracks {}
    set previous {}
    foreach net $order {
        if {$previous ne {}} {
            set clash 0
            foreach a [expr {[dict exists $columns $previous] ? [dict get $columns $previous] : {}}] {
                foreach b [expr {[dict exists $columns $net] ? [dict get $columns $net] : {}}] {
                    if {abs($a - $b) <= $px} {
                        set clash 1
                    }
                }
            }
            if {$clash} {
                lappend tracks {}
            }
        }
        lappend tracks $net
        set previous $net
    }
    return $tracks
}

proc stenmag::unique {list} {
    set seen {}
    foreach one $list {
        if {$one ni $seen} {
            lappend seen $one
        }
    }
    return $seen
}

# Met2 columns for the nets. Matched pairs take columns mirrored about the centre, innermost first, and
# the other nets the free columns nearest the centre. A column is free for a net when no mcon and no via1
# of another strap sits on a crossing next to one of the net's tracks; columns with no mcon at all come first.
proc stenmag::strap_columns {first last rows_of mcons matched order} {
    set px [pitch x]
    set sum [expr {$first + $last}]
    set busy [dict create]
    foreach mcon $mcons {
        lassign $mcon x row
        dict set busy [expr {int(floor(double($x) / $px + 0.5))}] 1
    }
    set vias {}
    set fits [list apply {{px rows mcons vias c} {
        foreach row $rows {
            foreach mcon $mcons {
                lassign $mcon x r
                if {abs($r - $row) == 1 && abs($x - $c * $px) < $px} {
                    return 0
                }
            }
            foreach via $vias {
                lassign $via vc vr
                if {abs($vc - $c) <= 1 && abs($vr - $row) == 1} {
                    return 0
                }
            }
        }
        return 1
    }} $px]
    set columns [dict create]
    set used {}
    set candidates {}
    for {set c $first} {$c <= $last} {incr c} {
        lappend candidates $c
    }

    # MATCHED PAIRS
    foreach pair $matched {
        lassign $pair a b
        set choice {}
        foreach tier {free any} {
            foreach c [lsort -integer -decreasing $candidates] {
                set m [expr {$sum - $c}]
                if {2 * $c >= $sum || $c in $used || $m in $used || $m > $last} {
                    continue
                }
                if {$tier eq "free" && ([dict exists $busy $c] || [dict exists $busy $m])} {
                    continue
                }
                if {[{*}$fits [dict get $rows_of $a] $mcons $vias $c] && [{*}$fits [dict get $rows_of $b] $mcons $vias $m]} {
                    set choice [list $c $m]
                    break
                }
            }
            if {$choice ne {}} {
                break
            }
        }
        if {$choice eq {}} {
            error "stenmag: no mirrored pair of met2 columns left for $a and $b"
        }
        lassign $choice ca cb
        dict set columns $a [expr {$ca * $px}]
        dict set columns $b [expr {$cb * $px}]
        lappend used $ca $cb
        foreach net [list $a $b] c $choice {
            foreach row [dict get $rows_of $net] {
                lappend vias [list $c $row]
            }
        }
    }

    # OTHER NETS
    set nearest [lsort -command [list apply {{sum a b} {
        expr {abs(2 * $a - $sum) - abs(2 * $b - $sum)}
    }} $sum] $candidates]
    foreach net $order {
        if {[dict exists $columns $net]} {
            continue
        }
        set choice {}
        foreach tier {free any} {
            foreach c $nearest {
                if {$c in $used || ($tier eq "free" && [dict exists $busy $c])} {
                    continue
                }
                if {[{*}$fits [dict get $rows_of $net] $mcons $vias $c]} {
                    set choice $c
                    break
                }
            }
            if {$choice ne {}} {
                break
            }
        }
        if {$choice eq {}} {
            error "stenmag: no met2 column left for $net"
        }
        dict set columns $net [expr {$choice * $px}]
        lappend used $choice
        foreach row [dict get $rows_of $net] {
            lappend vias [list $choice $row]
        }
    }
    return $columns
}

# BANDS (Magic)
# bands, bottom to top: dicts of device, body, items, below and above (net orders).
# matched: net pairs on mirrored straps. roles: port -> {direction use} where the default would be wrong.

proc stenmag::draw_bands {primitive cellname params bands ports matched roles properties} {
    set who "$primitive $cellname"
    set px [pitch x]
    set py [pitch y]
    set ring [dict get $params ring]
    set half [expr {[db [rule mcon size]] / 2}]
    set ring_x [expr {$ring eq "none" ? 0 : $px}]
    set ring_y [expr {$ring eq "none" ? 0 : $py}]

    # WIDTH
    set row_width 0
    set plans {}
    foreach band $bands {
        lassign [band_contacts [dict get $band items] $ring_x] placed contacts
        set band_width 0
        foreach item $placed {
            incr band_width [dict get $item width]
        }
        if {$ring eq "none" && $band_width / 2 > [db [rule tap distance]]} {
            error "$who: a row of [um $band_width] um needs ring p or n; taps stand only at the row ends"
        }
        set row_width [expr {max($row_width, $band_width)}]
        dict set band placed $placed
        dict set band contacts $contacts
        lappend plans $band
    }
    set width [expr {$row_width + 2 * $ring_x}]

    # TRACKS
    set y [expr {$ring_y + $py}]
    set lowest $y
    set laid {}
    foreach band $plans {
        set contacts [dict get $band contacts]
        set ties $contacts
        if {$ring ne "none"} {
            foreach x [list [expr {$px / 2}] [expr {$width - $px / 2}]] {
                lappend ties [list $x below [dict get $band body]]
            }
        }
        set tracks [dict create]
        foreach net [band_tracks [dict get $band below] $ties below] {
            if {$net ne {}} {
                dict set tracks below,$net $y
            }
            incr y $py
        }
        set leaf_y $y
        set height 0
        foreach item [dict get $band placed] {
            if {[dict get $item kind] ne "space"} {
                set height [expr {max($height, [dict get $item height])}]
            }
        }
        set y [expr {$leaf_y + $height}]
        foreach net [band_tracks [dict get $band above] $contacts above] {
            if {$net ne {}} {
                dict set tracks above,$net $y
            }
            incr y $py
        }
        dict set band leaf_y $leaf_y
        dict set band tracks $tracks
        dict set band first [lindex [lsort -integer [dict values $tracks]] 0]
        dict set band last [expr {$y - $py}]
        lappend laid $band
        incr y $py
    }
    set height [expr {$y - $py + $ring_y}]

    # NEW CELL
    # Load would read an earlier build from the search path and draw over it, so that build goes first.
    if {[lsearch -exact [cellname list allcells] $cellname] >= 0} {
        cellname delete $cellname
    }
    file delete [file join $stenmag::build mag $cellname.mag]
    load $cellname -silent
    route_reset
    set mcons {}
    set ties {}
    set rows_of [dict create]
    set band_index 0
    foreach band $laid {
        incr band_index
        set tracks [dict get $band tracks]
        set first [dict get $band first]
        set last [dict get $band last]
        set leaf_y [dict get $band leaf_y]

        # LEAVES AND CONTACTS
        set n 0
        foreach item [dict get $band placed] {
            incr n
            if {[dict get $item kind] eq "space"} {
                continue
            }
            set x [dict get $item x]
            place_cell [dict get $item name] r${band_index}_${n}_[dict get $item label] $x $leaf_y
            dict for {port places} [dict get $item ports] {
                set net [dict get $item nets $port]
                foreach place $places {
                    lassign $place port_x port_y
                    set column [expr {$x + $port_x}]
                    set at [expr {$leaf_y + $port_y}]
                    if {$port eq "G"} {
                        set track [dict get $tracks above,$net]
                        wire li1 $column $at [expr {$last + $half}]
                    } else {
                        # Unit wires all reach the lowest track, so that matched devices see the same li1.
                        set track [dict get $tracks below,$net]
                        set end [expr {[dict get $item kind] eq "unit" ? $first : $track}]
                        wire li1 $column [expr {$end - $half}] $at
                    }
                    via mcon $column $track
                    lappend mcons [list $column [expr {$track / $py}]]
                }
            }
        }

        # MET1 TRACKS
        set body [dict get $band body]
        dict for {key track} $tracks {
            set net [lindex [split $key ,] 1]
            dict lappend rows_of $net [expr {$track / $py}]
            if {$net eq $body && [string match below,* $key]} {
                wire met1 $track 0 $width
                if {$ring ne "none"} {
                    lappend ties $track
                    foreach x [list [expr {$px / 2}] [expr {$width - $px / 2}]] {
                        lappend mcons [list $x [expr {$track / $py}]]
                    }
                }
            } else {
                wire met1 $track $ring_x [expr {$ring_x + $row_width}]
            }
        }

        # WELL
        # A p band right above another shares its well, since the free track between them is narrower
        # than the well spacing.
        if {[dict get $band device] eq "pfet_01v8"} {
            set well_bottom [expr {$first - $py / 2}]
            if {$band_index > 1 && [dict get [lindex $laid $band_index-2] device] eq "pfet_01v8"} {
                set well_bottom [expr {[dict get [lindex $laid $band_index-2] last] + $py / 2}]
            }
            if {$ring eq "n"} {
                paint_box nwell 0 0 $width $height
            } else {
                paint_box nwell 0 $well_bottom $width [expr {$last + $py / 2}]
            }
        }
    }

    # STRAPS
    set all {}
    foreach band $laid {
        foreach key [dict keys [dict get $band tracks]] {
            lappend all [lindex [split $key ,] 1]
        }
    }
    # Bodies come last, so that signal nets take the columns nearest the centre.
    set bodies [lmap band $laid {dict get $band body}]
    set signals {}
    foreach net $all {
        if {$net ni $bodies} {
            lappend signals $net
        }
    }
    set order {}
    foreach net [unique [concat $signals $bodies]] {
        # A net on one track only, and no port, needs no strap.
        if {[llength [dict get $rows_of $net]] > 1 || $net in $ports} {
            lappend order $net
        }
    }
    set first_column [expr {$ring_x / $px + 1}]
    set last_column [expr {($ring_x + $row_width) / $px - 1}]
    set columns [strap_columns $first_column $last_column $rows_of $mcons $matched $order]
    set strap_bottom [expr {$lowest - [db [rule via1 size]] / 2 - [db [lindex [rule via1 enclosure above] 1]]}]
    dict for {net column} $columns {
        wire met2 $column $strap_bottom $height
        foreach row [dict get $rows_of $net] {
            via via1 $column [expr {$row * $py}]
        }
    }

    # RING
    ring $ring 0 0 $width $height $ties

    # PINS
    set pins {}
    set index 0
    foreach port $ports {
        incr index
        if {![dict exists $columns $port]} {
            error "$who: port $port has no track"
        }
        if {[dict exists $roles $port]} {
            lassign [dict get $roles $port] direction use
        } else {
            lassign [port_role $laid $port] direction use
        }
        pin met2 $port $index [dict get $columns $port] [expr {$height - [half_width met2]}] $direction $use
        lappend pins [list $port $direction $use top]
    }

    # CELL
    property stenmag_primitive $primitive
    dict for {key value} $properties {
        property $key $value
    }
    set_bbox [list 0 0 $width $height]
    select clear
    save_cell $cellname
    return $pins
}

# Gate nets are inputs and drain nets outputs; a net that is both, or a source, is inout; bodies are supplies
proc stenmag::port_role {bands net} {
    set gate 0
    set drain 0
    set source 0
    foreach band $bands {
        if {$net eq [dict get $band body]} {
            return [list inout [dict get [body_leaves [dict get $band device]] use]]
        }
        foreach item [dict get $band placed] {
            if {[dict get $item kind] eq "space"} {
                continue
            }
            dict for {port value} [dict get $item nets] {
                if {$value ne $net} {
                    continue
                }
                switch -- $port {
                    G {set gate 1}
                    D {set drain 1}
                    S {set source 1}
                }
            }
        }
    }
    if {$gate && !$drain && !$source} {
        return {input signal}
    }
    if {$drain && !$gate && !$source} {
        return {output signal}
    }
    return {inout signal}
}
