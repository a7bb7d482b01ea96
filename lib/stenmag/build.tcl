# PARAMETERS
# Every value is held to its table before anything is drawn, so a refused request writes nothing.

namespace eval stenmag {
    variable tables [dict create \
        device {nfet_01v8 pfet_01v8 cap_mim_m3_1} \
        pattern {ABAB ABBA cc} \
        ring {none p n}]
}

proc stenmag::whole {value low high} {
    return [expr {[string is integer -strict $value] && $value >= $low && $value <= $high}]
}

proc stenmag::check_params {primitive cellname params} {
    variable tables
    variable primitives
    set who "$primitive $cellname"
    if {![dict exists $primitives $primitive]} {
        error "$who: no such primitive"
    }
    if {[catch {dict size $params}]} {
        error "$who: params is not a dict"
    }
    set wanted [primitive_fact $primitive keys]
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
        # A MiM array sits on met3 and met4 and takes no ring.
        if {$primitive in {switch mimarray} && $key eq "ring"} {
            set allowed none
        }
        if {$key eq "device"} {
            set allowed [expr {$primitive eq "mimarray" ? {cap_mim_m3_1} : {nfet_01v8 pfet_01v8}}]
        }
        if {$value ni $allowed} {
            error "$who: $key '$value' is not one of [join $allowed {, }]"
        }
    }
    foreach {key high} {w 20 wn 20 wp 20 l 8} {
        if {$key ni $wanted} {
            continue
        }
        set values [dict get $params $key]
        # A two-device primitive may give w for each device, as a fault or an unmatched pair needs.
        if {$key eq "w" && [primitive_fact $primitive devices] == 2 && [llength $values] == 2} {
        } elseif {[llength $values] != 1} {
            error "$who: $key '$values' needs one size[expr {$key eq "w" && [primitive_fact $primitive devices] == 2 ? { or one for each of the 2 devices} : {}}]"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0 || $value > $high} {
                error "$who: $key '$value' is not a size above 0 and at most $high um"
            }
            db $value "$who: $key"
        }
    }
    if {$primitive eq "mimarray"} {
        foreach key {w l} {
            if {abs([dict get $params $key] - 3.0) > 1e-9} {
                error "$who: $key [dict get $params $key] um is not the 3.0 um that the leaf mim_unit is drawn at"
            }
        }
        foreach key {rows columns} {
            if {![whole [dict get $params $key] 1 64]} {
                error "$who: $key '[dict get $params $key]' is not a whole number from 1 to 64"
            }
        }
        set groups [dict get $params groups]
        if {[catch {dict size $groups}] || [dict size $groups] == 0} {
            error "$who: groups '$groups' is not a list of names and unit counts"
        }
        dict for {group count} $groups {
            if {![regexp {^[A-Za-z]\w*$} $group] || ![whole $count 1 4096]} {
                error "$who: groups '$groups' is not a list of names and unit counts"
            }
        }
        if {![string is double -strict [dict get $params row_pitch]]} {
            error "$who: row_pitch '[dict get $params row_pitch]' is not a size in um"
        }
        # Each unit's bottom-plate pad stands on one of the columns that a unit leaf is drawn with.
        set pads [dict get $params pads]
        if {$pads ne "centre"} {
            set steps [dict keys [kit mim_pads]]
            set shape [expr {[llength $pads] == [dict get $params rows]}]
            foreach row $pads {
                if {[llength $row] != [dict get $params columns]} {
                    set shape 0
                }
                foreach step $row {
                    if {$step ni $steps} {
                        set shape 0
                    }
                }
            }
            if {!$shape} {
                error "$who: pads is not centre or [dict get $params rows] rows of [dict get $params columns] pad columns\
                    from [join $steps {, }]"
            }
        }
    }
    if {"units" in $wanted} {
        set count [primitive_fact $primitive devices]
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

# A file may hold several subcircuits, as a block's schematic does; wanted names the one to read.
proc stenmag::read_subckt {path {wanted {}}} {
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
    set skipping 0
    set result {}
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set original [regexp -all -inline {\S+} $line]
        if {$skipping} {
            if {[lindex $words 0] eq ".ends"} {
                set skipping 0
            }
            continue
        }
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$name ne {} || $result ne {}} {
                    error "stenmag: $path line $number: a second .subckt"
                }
                if {$wanted ne {} && [lindex $original 1] ne $wanted} {
                    set skipping 1
                    continue
                }
                set name [lindex $original 1]
                set ports [lrange $original 2 end]
            }
            .ends {
                if {$name eq {}} {
                    error "stenmag: $path line $number: .ends without .subckt"
                }
                set result [dict create name $name ports $ports devices $devices]
                if {$wanted ne {}} {
                    return $result
                }
                set name {}
            }
            x* - m* {
                if {$name eq {}} {
                    error "stenmag: $path line $number: a device outside the subcircuit"
                }
                # Nets, then the model, then its parameters: four nets for a transistor, two for a MiM cap.
                set fields [lrange $original 1 end]
                set first [lsearch -regexp $fields {=}]
                if {$first < 0} {
                    set first [llength $fields]
                }
                set nets [lrange $fields 0 $first-2]
                set model [lindex $fields $first-1]
                set sizes [dict create]
                foreach pair [lrange $fields $first end] {
                    if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
                        error "stenmag: $path line $number: unreadable parameter '$pair'"
                    }
                    dict set sizes [string tolower $key] $value
                }
                set terminals [expr {[string match *cap_mim* $model] ? 2 : 4}]
                if {[llength $nets] != $terminals || $model eq {} || ![dict exists $sizes w] || ![dict exists $sizes l]} {
                    error "stenmag: $path line $number: [expr {$terminals == 2 ? {a MiM cap needs top and bottom plates} : {a device needs drain, gate, source, body}}], model, w and l"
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
    if {$wanted ne {}} {
        error "stenmag: $path has no complete subcircuit $wanted"
    }
    if {$result eq {} || $name ne {}} {
        error "stenmag: $path has no complete .subckt"
    }
    return $result
}

# Group the fingers of a subcircuit by drain and gate, in order of first appearance
proc stenmag::device_groups {subckt params who} {
    set groups [dict create]
    set order {}
    set model [kit model_prefix][dict get $params device]
    foreach device [dict get $subckt devices] {
        lassign [dict get $device nets] drain gate source body
        if {[dict get $device model] ne $model} {
            error "$who: [dict get $device name] is a [dict get $device model], the params ask for $model"
        }
        if {abs([dict get $device l] - [dict get $params l]) > 1e-9} {
            error "$who: [dict get $device name] has l [dict get $device l], the params ask for [dict get $params l]"
        }
        set key [list $drain $gate]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create drain $drain gate $gate source $source body $body fingers 0]
        }
        # w is one size, or one for each device in the subcircuit's order
        set widths [dict get $params w]
        set index [lsearch -exact $order $key]
        set w [lindex $widths [expr {[llength $widths] == 1 ? 0 : $index}]]
        if {$w eq {} || abs([dict get $device w] - $w) > 1e-9} {
            error "$who: [dict get $device name] has w [dict get $device w], the params ask for [expr {$w eq {} ? {no more devices} : $w}]"
        }
        dict set groups $key w $w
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

# DRAWING (Magic)
proc stenmag::draw_bands {primitive cellname params bands ports matched roles properties} {
    set plan [band_layout "$primitive $cellname" $bands $ports $matched $roles [dict get $params ring]]
    return [draw_layout $primitive $cellname $plan $properties]
}

# Open cellname empty for drawing
proc stenmag::fresh_cell {cellname} {
    # Load would read an earlier build from the search path and draw over it, so that build goes first.
    if {[lsearch -exact [cellname list allcells] $cellname] >= 0} {
        cellname delete $cellname
    }
    file delete [file join $stenmag::build mag $cellname.mag]
    load $cellname -silent
    route_reset
}

# Paint a plan of band_layout as the cell cellname and save it. Returns the pin list.
proc stenmag::draw_layout {primitive cellname plan properties} {
    fresh_cell $cellname

    foreach leaf [dict get $plan leaves] {
        lassign $leaf name instance x y flip
        place_cell $name $instance $x $y
        # Magic flips the selection within its bounding box, which a switch leaf's li1 spans from edge to edge.
        if {$flip} {
            upsidedown
        }
        select clear
    }
    foreach wire [dict get $plan li1] {
        wire li1 {*}$wire
    }
    foreach wire [dict get $plan met1] {
        wire met1 {*}[lrange $wire 0 2]
    }
    foreach wire [dict get $plan met2] {
        wire met2 {*}$wire
    }
    foreach kind {mcon via1} {
        foreach place [dict get $plan $kind] {
            via $kind {*}$place
        }
    }
    foreach well [dict get $plan wells] {
        paint_box nwell {*}$well
    }
    ring [dict get $plan ring] 0 0 [dict get $plan width] [dict get $plan height] [dict get $plan ties]

    set pins {}
    set top [expr {[dict get $plan height] - [half_width met2]}]
    foreach pin [dict get $plan pins] {
        lassign $pin name index x direction use
        pin met2 $name $index $x $top $direction $use
        lappend pins [list $name $direction $use top]
    }

    property stenmag_primitive $primitive
    dict for {key value} $properties {
        property $key $value
    }
    set_bbox [list 0 0 [dict get $plan width] [dict get $plan height]]
    select clear
    save_cell $cellname
    return $pins
}
