source [file join [file dirname [info script]] lib.tcl]
set leaves [file join $root tech sky130 leaf]
addpath $leaves
drc style drc(full)

# Read the grid from the rules file itself, so that the test does not lean on the package procs.
set grid [apply {{path} {source $path; return [dict get $rules grid]}} [file join $root tech sky130 rules.tcl]]
set step_x [expr {round([dict get $grid x] / [dict get $grid db])}]
set step_y [expr {round([dict get $grid y] / [dict get $grid db])}]

proc leaf_text {name} {
    global leaves
    set fd [open [file join $leaves $name.mag]]
    set text [read $fd]
    close $fd
    return $text
}

# Port labels that are not li1 points on a track crossing
proc off_track {text} {
    global step_x step_y
    set off {}
    set pattern {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$}
    foreach {- layer x1 y1 x2 y2 port} [regexp -all -inline -line $pattern $text] {
        if {$layer ne "locali" || $x1 != $x2 || $y1 != $y2 || $x1 % $step_x || $y1 % $step_y} {
            lappend off "$port on $layer at $x1 $y1 $x2 $y2"
        }
    }
    return $off
}

proc off_grid {text} {
    global step_x step_y
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x1 y1 x2 y2]} {
        return "no FIXED_BBOX"
    }
    if {$x1 != 0 || $y1 != 0 || $x2 <= 0 || $y2 <= 0 || $x2 % $step_x || $y2 % $step_y} {
        return "FIXED_BBOX $x1 $y1 $x2 $y2"
    }
    return {}
}

proc drc_errors {} {
    select top cell
    drc check
    drc catchup
    set errors {}
    foreach {why boxes} [drc listall why] {
        lappend errors "$why x[llength $boxes]"
    }
    return $errors
}

# Test cells are built in memory from leaf, x, y triples and never saved. A leaf named LEAF/flip is
# flipped about its centre line, as a switch row places every other finger.
proc arrangement {name placements} {
    load $name -silent
    foreach {leaf x y} $placements {
        box values ${x}i ${y}i ${x}i ${y}i
        getcell [lindex [split $leaf /] 0] child 0 0
        if {[string match */flip $leaf]} {
            upsidedown
        }
        select clear
    }
    return $name
}

# Devices and their source and drain nets in the extracted arrangement
proc extracted {name} {
    set folder [file join $::root build tests extract]
    file mkdir $folder
    load $name
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -p $folder -o [file join $folder $name.spice]
    set fd [open [file join $folder $name.spice]]
    set text [read $fd]
    close $fd
    set devices 0
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__} $line -> drain source]} {
            incr devices
            lappend nets $drain $source
        }
    }
    return [list $devices [llength [lsort -unique $nets]]]
}

proc ring_tiles {kind columns rows} {
    global step_x step_y
    set tiles {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set side_x [expr {$i == 0 || $i == $columns - 1}]
            set side_y [expr {$j == 0 || $j == $rows - 1}]
            if {!$side_x && !$side_y} {
                continue
            }
            set leaf [expr {$side_x && $side_y ? "ring_${kind}_corner" : "ring_$kind"}]
            lappend tiles $leaf [expr {$i * $step_x}] [expr {$j * $step_y}]
        }
    }
    return $tiles
}

# LEAVES
# A device leaf alone breaks the latch-up and nwell tap rules, so it is checked beside its tap.
# The switch leaves keep one grid step from their one-step tap, because their diffusion reaches past the bbox.
set checks {
    unit_nfet     {with_tap_p {tap_p 0 0 unit_nfet 184 0}}
    dummy_nfet    {with_tap_p {tap_p 0 0 dummy_nfet 184 0}}
    tap_p         {}
    ring_p        {}
    ring_p_corner {}
    switch_n      {with_tap_p {tap_p_step 0 0 switch_n 184 0}}
    tap_p_step    {}
    unit_pfet     {with_tap_n {tap_n 0 0 unit_pfet 184 0}}
    dummy_pfet    {with_tap_n {tap_n 0 0 dummy_pfet 184 0}}
    tap_n         {}
    ring_n        {}
    ring_n_corner {}
    switch_p      {with_tap_n {tap_n_step 0 0 switch_p 184 0}}
    tap_n_step    {}
    latch6t       {}
}
dict for {name check} $checks {
    if {![file exists [file join $leaves $name.mag]]} {
        report leaves/${name}_loads 0 "no $name.mag in $leaves"
        continue
    }
    load $name
    report leaves/${name}_loads [expr {[property FIXED_BBOX] ne {}}] "cell $name came up without a FIXED_BBOX"
    set text [leaf_text $name]
    gives leaves/${name}_ports_on_track {} {off_track $text}
    gives leaves/${name}_bbox_on_grid {} {off_grid $text}
    if {$check eq {}} {
        gives leaves/${name}_drc {} {drc_errors}
    } else {
        lassign $check how placements
        arrangement leaves_${name}_$how $placements
        gives leaves/${name}_${how}_drc {} {drc_errors}
    }
}

# ARRANGEMENTS
# A switch row is a one-step tap, a free step, and fingers one pitch apart, every other one flipped so
# that the gate contacts fall above and below the diffusion in turn.
proc switch_row {tap leaf count} {
    set placements [list $tap 0 0]
    for {set i 0} {$i < $count} {incr i} {
        lappend placements [expr {$i % 2 ? "$leaf/flip" : $leaf}] [expr {184 + 92 * $i}] 0
    }
    return $placements
}
foreach {name tap leaf} {switch_n_row tap_p_step switch_n switch_p_row tap_n_step switch_p} {
    arrangement leaves_$name [switch_row $tap $leaf 6]
    gives leaves/${name}_drc {} {drc_errors}
    # Six fingers that share their diffusion have seven source and drain nodes.
    gives leaves/${name}_shared {6 7} {extracted leaves_$name}
}

# Six devices on the bitlines, the two storage nodes and the two supplies
gives leaves/latch6t_devices {6 6} {extracted latch6t}

arrangement leaves_ring_n_around_unit_pfet [concat [ring_tiles n 6 6] unit_pfet $step_x $step_y]
gives leaves/ring_n_around_unit_pfet_drc {} {drc_errors}
puts done
quit -noprompt
