namespace eval density {
    # sky130A draws at 10 nm a lambda, and a cell's magscale n d makes its internal unit n/d lambda.
    variable lambda_nm 10

    # STANDARD CELLS
    variable standard_cells [dict create \
        inverter sky130_fd_sc_hd__inv_1 \
        pass_pair sky130_fd_sc_hd__einvn_0]
    variable standard_jobs [dict create \
        switch {inverter 1 pass_pair 1} \
        rowdrive {inverter 2 pass_pair 4}]
}

# LEF
# Macro name -> line number and text of each of its SIZE lines, parsed only when the macro is asked for
proc density::lef_read {path} {
    if {![file readable $path]} {
        error "density: cannot read LEF $path"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set sizes [dict create]
    set macro {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            MACRO {
                set macro [lindex $words 1]
                dict set sizes $macro {}
            }
            END {
                if {$macro ne {} && [lindex $words 1] eq $macro} {
                    set macro {}
                }
            }
            SIZE {
                if {$macro ne {}} {
                    dict set sizes $macro [concat [dict get $sizes $macro] [list $number [string trim $line]]]
                }
            }
        }
    }
    return [dict create path $path sizes $sizes]
}

# Width and height of a macro in nm
proc density::macro_size {lef macro} {
    set path [dict get $lef path]
    if {![dict exists $lef sizes $macro]} {
        error "density: no macro $macro in $path"
    }
    set found [dict get $lef sizes $macro]
    if {[llength $found] == 0} {
        error "density: macro $macro in $path has no SIZE line"
    }
    if {[llength $found] > 2} {
        error "density: macro $macro in $path has more than one SIZE line"
    }
    lassign $found number text
    set number_pattern {(\d+(?:\.\d{1,3})?)}
    if {![regexp "^SIZE $number_pattern BY $number_pattern ;\$" [regsub -all {\s+} $text { }] -> x y]} {
        error "density: $path line $number: unreadable SIZE line '$text'"
    }
    return [list [nanometres $x] [nanometres $y]]
}

proc density::nanometres {um} {
    return [expr {round($um * 1000)}]
}

proc density::macro_area {lef macro} {
    lassign [macro_size $lef $macro] x y
    return [expr {$x * $y / 1e6}]
}

# Area in um2 of the standard cells that do a cell's job, from counts by role
proc density::standard_area {lef jobs} {
    variable standard_cells
    set area 0
    dict for {role count} $jobs {
        lassign [macro_size $lef [dict get $standard_cells $role]] x y
        incr area [expr {$count * $x * $y}]
    }
    return [expr {$area / 1e6}]
}

# OUR CELLS
proc density::our_area {path} {
    variable lambda_nm
    if {![file exists $path]} {
        error "density: no built cell $path (make views builds it)"
    }
    set cell [stenmag::mag_read $path]
    set bbox [stenmag::mag_bbox $cell]
    if {![regexp {^-?\d+ -?\d+ -?\d+ -?\d+$} $bbox]} {
        error "density: $path has an unreadable FIXED_BBOX '$bbox'"
    }
    lassign $bbox x1 y1 x2 y2
    lassign [dict get $cell scale] numerator denominator
    if {($lambda_nm * $numerator) % $denominator} {
        error "density: $path has magscale $numerator $denominator, off the 1 nm grid"
    }
    set unit [expr {$lambda_nm * $numerator / $denominator}]
    return [expr {($x2 - $x1) * $unit * ($y2 - $y1) * $unit / 1e6}]
}

# DEVICES
# A finger whose gate is on its body is a row's end dummy, and we leave it out, so that the generator
# draws only the devices that do the job. A cell made of nothing else keeps them all.
proc density::working_fingers {fingers} {
    set working {}
    foreach finger $fingers {
        lassign $finger name drain gate source body
        if {$gate ne $body} {
            lappend working $finger
        }
    }
    return [expr {[llength $working] ? $working : $fingers}]
}

# Fingers that share model, drain and gate form one device, in order of first appearance.
proc density::devices {fingers who} {
    set devices [dict create]
    foreach finger $fingers {
        lassign $finger name drain gate source body model w l
        set key [list $model $drain $gate]
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create model $model w $w l $l nf 0]
        }
        foreach {what value} [list w $w l $l] {
            if {abs($value - [dict get $devices $key $what]) > 1e-9} {
                error "density: $who: $name has $what $value, unlike the other fingers of its device"
            }
        }
        dict set devices $key nf [expr {[dict get $devices $key nf] + 1}]
    }
    return [dict values $devices]
}

# Fingers of a subcircuit read by stenmag::read_subckt: name, drain, gate, source, body, model, w and l
proc density::subckt_fingers {subckt} {
    set fingers {}
    foreach device [dict get $subckt devices] {
        lappend fingers [list [dict get $device name] {*}[dict get $device nets] \
                             [dict get $device model] [dict get $device w] [dict get $device l]]
    }
    return $fingers
}

# TABLE
proc density::ratio {numerator denominator} {
    if {$denominator eq {}} {
        return {}
    }
    if {$denominator <= 0} {
        error "density: ratio to an area of $denominator um2"
    }
    return [format %.2f [expr {$numerator / $denominator}]]
}

proc density::figure {area} {
    if {$area eq {}} {
        return {}
    }
    return [format %.2f $area]
}

# A row is a dict of cell, ours, bare, ring and standard; ring and standard may be empty.
proc density::table {rows} {
    set lines [list \
        "| cell | ours (um2) | generator bare (um2) | generator with ring (um2) | standard cells (um2) | ours / generator | ours / standard cells |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            set generator [expr {$ring eq {} ? $bare : $ring}]
            lappend lines "| `$cell` | [figure $ours] | [figure $bare] | [figure $ring] | [figure $standard] |\
                [ratio $ours $generator] | [ratio $ours $standard] |"
        }
    }
    return [join $lines \n]
}
