# MAG TEXT
# Reading .mag text in plain Tcl lets the checks and the tests run in tclsh without Magic.

proc stenmag::mag_read {path} {
    if {![file readable $path]} {
        error "stenmag: cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "stenmag: $path is not a Magic cell"
    }
    set cell [dict create path $path tech {} labels {} ports {} properties {} uses {} scale {1 1}]
    set layers [dict create]
    set section {}
    set use {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        # Magic reads nothing after the end marker.
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name eq "end"} {
                set section end
                break
            }
            if {$name in {checkpaint labels properties error_s error_p error_ps}} {
                set section $name
                continue
            }
            if {[dict get $cell tech] eq {}} {
                error "stenmag: $path line $number: layer $name before a tech line"
            }
            set names [magic_names [dict get $cell tech]]
            if {![dict exists $names $name]} {
                error "stenmag: $path line $number: '$name' is no layer of [dict get $cell tech]"
            }
            set section [dict get $names $name]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        switch -- $key {
            magic - timestamp {
            }
            tech {
                if {[llength $words] != 2} {
                    error "stenmag: $path line $number: unreadable tech line '$line'"
                }
                dict set cell tech [lindex $words 1]
            }
            box {
                if {$use ne {}} {
                    if {![regexp {^box( -?\d+){4}$} $line]} {
                        error "stenmag: $path line $number: unreadable box '$line'"
                    }
                    dict set cell uses $use box [lrange $words 1 4]
                }
            }
            magscale {
                if {![regexp {^magscale ([1-9]\d*) ([1-9]\d*)$} $line -> numerator denominator]} {
                    error "stenmag: $path line $number: unreadable magscale '$line'"
                }
                dict set cell scale [list $numerator $denominator]
            }
            rect {
                if {![regexp {^rect -?\d+ -?\d+ -?\d+ -?\d+$} $line]} {
                    error "stenmag: $path line $number: unreadable rect '$line'"
                }
                dict lappend layers $section [lrange $words 1 4]
            }
            rlabel - flabel {
                if {$key eq "rlabel"} {
                    lassign $words - layer x1 y1 x2 y2 - text
                } else {
                    lassign $words - layer - x1 y1 x2 y2
                    set text [lindex $words end]
                }
                if {![string is integer -strict $x1] || ![string is integer -strict $y1] ||
                    ![string is integer -strict $x2] || ![string is integer -strict $y2]} {
                    error "stenmag: $path line $number: unreadable label '$line'"
                }
                if {[dict get $cell tech] ne {} && [dict exists [magic_names [dict get $cell tech]] $layer]} {
                    set layer [dict get [magic_names [dict get $cell tech]] $layer]
                }
                dict lappend cell labels [list $layer $x1 $y1 $x2 $y2 $text]
            }
            port {
                # port INDEX SIDES USE CLASS, for the label just above
                set label [expr {[llength [dict get $cell labels]] - 1}]
                if {$label < 0 || ![string is integer -strict [lindex $words 1]]} {
                    error "stenmag: $path line $number: unreadable port record '$line'"
                }
                dict set cell ports $label [lrange $words 1 end]
            }
            string {
                # Keep the value as written: a list property such as stenmag_rows carries its braces.
                if {![regexp {^string (\S+) ?(.*)$} $line -> key value]} {
                    error "stenmag: $path line $number: unreadable property '$line'"
                }
                dict set cell properties $key $value
            }
            use {
                set use [lindex $words 2]
                if {[llength $words] < 3 || [llength $words] > 4 || [dict exists $cell uses $use]} {
                    error "stenmag: $path line $number: a use without a unique instance name"
                }
                dict set cell uses $use [dict create cell [lindex $words 1] folder [lindex $words 3]]
            }
            transform {
                if {$use eq {}} {
                    error "stenmag: $path line $number: transform outside a use"
                }
                if {![regexp {^transform( -?\d+){6}$} $line]} {
                    error "stenmag: $path line $number: unreadable transform '$line'"
                }
                dict set cell uses $use transform [lrange $words 1 6]
            }
            array {
                error "stenmag: $path line $number: arrayed uses are not read"
            }
            parameters - node - equiv {
            }
            default {
                error "stenmag: $path line $number: unreadable line '$line'"
            }
        }
    }
    if {$section ne "end"} {
        error "stenmag: $path has no end marker"
    }
    dict for {instance placed} [dict get $cell uses] {
        if {![dict exists $placed transform]} {
            error "stenmag: $path: instance $instance has no transform"
        }
    }
    dict set cell layers $layers
    return $cell
}

proc stenmag::mag_bbox {cell} {
    set properties [dict get $cell properties]
    if {![dict exists $properties FIXED_BBOX]} {
        error "stenmag: [dict get $cell path] has no FIXED_BBOX"
    }
    return [dict get $properties FIXED_BBOX]
}

# Port name -> list of {x y}, from the labels
proc stenmag::mag_ports {cell} {
    set ports [dict create]
    foreach label [dict get $cell labels] {
        lassign $label layer x1 y1 x2 y2 text
        dict lappend ports $text [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $ports
}

# LEAVES
proc stenmag::leaf_path {name} {
    variable root
    variable kit
    return [file join $root tech $kit leaf $name.mag]
}

proc stenmag::leaf {name} {
    set path [leaf_path $name]
    if {![file exists $path]} {
        error "stenmag: no leaf cell $name for kit $stenmag::kit"
    }
    return [mag_read $path]
}

# Sized leaves are named by their exact size on the 5 nm grid, W 0.425 as w0p425 and W 0.42 as w0p42.
proc stenmag::size_name {leaf w l} {
    set parts {}
    foreach value [list $w $l] {
        set text [um [db $value "$leaf: size"]]
        if {[string index $text end] eq "0"} {
            set text [string range $text 0 end-1]
        }
        lappend parts [string map {. p} $text]
    }
    return [format %s_w%s_l%s $leaf {*}$parts]
}

# SIZING PLAN
# The leaf is drawn at its base size with its contacts one x step apart and its gate contact on a y track.
# Gates widen at the gate marks; the rest of the x pitch goes half to the source marks and half to the
# drain marks; W grows at the width mark and the gate contact rises to the next track at the contact mark.
proc stenmag::size_plan {name w l who} {
    set cell [leaf $name]
    set properties [dict get $cell properties]
    foreach key {stenmag_base stenmag_width stenmag_contact} {
        if {![dict exists $properties $key]} {
            error "stenmag: leaf $name has no stretch mark $key"
        }
    }
    set along_x [expr {[dict exists $properties stenmag_gate] + [dict exists $properties stenmag_source] + [dict exists $properties stenmag_drain]}]
    if {$along_x % 3} {
        error "stenmag: leaf $name needs all or none of the stretch marks stenmag_gate, stenmag_source and stenmag_drain"
    }
    lassign [dict get $properties stenmag_base] w0 l0
    foreach {what value base} [list w $w $w0 l $l $l0] {
        if {![string is double -strict $value]} {
            error "$who: $what '$value' is not a number"
        }
        set n [db $value "$who: $what"]
        if {$n < [db $base]} {
            error "$who: $what $value um is below the leaf $name base of $base um"
        }
    }
    set px [pitch x]
    set py [pitch y]
    set dw [expr {[db $w] - [db $w0]}]
    set dl [expr {[db $l] - [db $l0]}]
    if {$along_x == 0 && $dl != 0} {
        error "$who: l $l um differs from the fixed gate length $l0 um of the leaf $name"
    }
    set x_pitch [ceil_to [expr {$px + $dl}] $px]
    set rest [expr {$x_pitch - $px - $dl}]
    set rest_source [expr {($rest + 1) / 2}]
    set rest_drain [expr {$rest / 2}]
    # A leaf with two contact marks keeps its diffusion on its centre line, so each mark takes half the rise.
    set marks [dict get $properties stenmag_contact]
    set rise [expr {[ceil_to $dw $py] - $dw}]
    if {$rise % [llength $marks]} {
        error "$who: w $w um would put the diffusion of leaf $name [um 1] um off its centre line;\
            it takes w in steps of [um [llength $marks]] um"
    }

    set steps {}
    foreach {key amount} [list stenmag_gate $dl stenmag_source $rest_source stenmag_drain $rest_drain] {
        if {[dict exists $properties $key]} {
            foreach line [dict get $properties $key] {
                lappend steps [list x $line $amount]
            }
        }
    }
    lappend steps [list y [dict get $properties stenmag_width] $dw]
    foreach line $marks {
        lappend steps [list y $line [expr {$rise / [llength $marks]}]]
    }
    # Apply from the far side in, so that every line is still where the leaf has it.
    set steps [lsort -index 0 [lsort -decreasing -integer -index 1 $steps]]

    lassign [mag_bbox $cell] bx1 by1 bx2 by2
    set grow_x 0
    set grow_y 0
    foreach step $steps {
        lassign $step axis line amount
        if {$axis eq "x"} {
            incr grow_x $amount
        } else {
            incr grow_y $amount
        }
    }
    set ports [dict create]
    dict for {port places} [mag_ports $cell] {
        foreach place $places {
            dict lappend ports $port [moved $place $steps]
        }
    }
    set inset [expr {[dict exists $properties stenmag_inset] ? [dict get $properties stenmag_inset] : 0}]
    return [dict create leaf $name name [size_name $name $w $l] w $w l $l steps $steps inset $inset \
                bbox [list $bx1 $by1 [expr {$bx2 + $grow_x}] [expr {$by2 + $grow_y}]] ports $ports]
}

proc stenmag::moved {place steps} {
    lassign $place x y
    set nx $x
    set ny $y
    foreach step $steps {
        lassign $step axis line amount
        if {$axis eq "x" && $x > $line} {
            incr nx $amount
        } elseif {$axis eq "y" && $y > $line} {
            incr ny $amount
        }
    }
    return [list $nx $ny]
}

# Ports of a plan or a leaf that are off the li1 and met1 tracks
proc stenmag::off_track {ports} {
    set px [track_pitch li1]
    set py [track_pitch met1]
    set off {}
    dict for {port places} $ports {
        foreach place $places {
            lassign $place x y
            if {$x % $px != 0 || $y % $py != 0} {
                lappend off "$port at [um $x] [um $y]"
            }
        }
    }
    return $off
}

# SIZED COPIES (Magic)
proc stenmag::leaf_sized {name w l who} {
    set plan [size_plan $name $w $l $who]
    if {[set off [off_track [dict get $plan ports]]] ne {}} {
        error "$who: w $w l $l puts [join $off {, }] off its track"
    }
    set sized [dict get $plan name]
    if {[lsearch -exact [cellname list allcells] $sized] >= 0} {
        set drawn [cellname property $sized stenmag_size]
        if {![same_size $drawn [list $w $l]]} {
            error "$who: the sized leaf $sized is already drawn at w l '$drawn', not at $w $l"
        }
        return $plan
    }
    set path [file join $stenmag::build mag $sized.mag]
    if {[file exists $path]} {
        set properties [dict get [mag_read $path] properties]
        set drawn [expr {[dict exists $properties stenmag_size] ? [dict get $properties stenmag_size] : {}}]
        if {![same_size $drawn [list $w $l]]} {
            error "$who: the sized leaf $path is already drawn at w l '$drawn', not at $w $l"
        }
    }

    load [leaf_path $name] -silent
    # A leaf that another Magic run holds locked opens read-only, and stretch then leaves it as drawn
    # without an error.
    if {[cellname list writeable $name] ne "writeable"} {
        error "$who: the leaf $name opened read-only, so it cannot be stretched to w $w l $l"
    }
    lassign [dict get $plan bbox] - - far_x far_y
    foreach step [dict get $plan steps] {
        lassign $step axis line amount
        if {$amount == 0} {
            continue
        }
        if {$axis eq "x"} {
            box values ${line}i -100i [expr {$far_x + 100}]i [expr {$far_y + 100}]i
            select area
            stretch right ${amount}i
        } else {
            box values -100i ${line}i [expr {$far_x + 100}]i [expr {$far_y + 100}]i
            select area
            stretch up ${amount}i
        }
        select clear
    }
    foreach key {stenmag_gate stenmag_source stenmag_drain stenmag_width stenmag_contact} {
        property $key {}
    }
    property stenmag_size "$w $l"
    set_bbox [dict get $plan bbox]
    save_cell $sized
    return $plan
}

proc stenmag::same_size {drawn wanted} {
    if {[llength $drawn] != 2} {
        return 0
    }
    foreach a $drawn b $wanted {
        if {![string is double -strict $a] || [catch {db $a} na] || $na != [db $b]} {
            return 0
        }
    }
    return 1
}

# Saving by a path would name the cell by that path, so save from inside build/mag.
proc stenmag::save_cell {name} {
    variable build
    set folder [file join $build mag]
    file mkdir $folder
    set here [pwd]
    cd $folder
    try {
        save $name
    } finally {
        cd $here
    }
}

# Magic's property command reads FIXED_BBOX in lambda, two internal units at magscale 1 2.
proc stenmag::set_bbox {bbox} {
    set lambda {}
    foreach value $bbox {
        if {$value % 2} {
            error "stenmag: bounding box $bbox is not on the lambda grid"
        }
        lappend lambda [expr {$value / 2}]
    }
    property FIXED_BBOX $lambda
}
