source [file join [file dirname [info script]] lib.tcl]

set folder [file join $cases footprint]
set goals [file join $folder goals.toml]

proc footprint {configuration args} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root checks footprint.tcl] $configuration {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        regsub {\n?child process exited abnormally$} $output {} output
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run ($output)"}]
    }
    return [list $status $output]
}

# The check must exit 1 with a line matching the pattern
proc refused {name pattern configuration args} {
    lassign [footprint $configuration {*}$args] status output
    report $name [expr {$status eq "1" && [string match $pattern $output]}] "status $status, output '$output'"
}

proc cell {name} {
    global folder
    return [file join $folder $name.mag]
}

# CLEAN
gives footprint/clean {0 {footprint: footprint_clean clean}} {footprint $goals [cell footprint_clean]}
gives footprint/pad_mirrored {0 {footprint: footprint_pad_mirrored clean}} {footprint $goals [cell footprint_pad_mirrored]}

# AREA JUST PAST THE GOAL
refused footprint/over "footprint: footprint_over: boundary of 1.000 um by 0.500 um is 0.500 um2, over the goal of 0.499 um2" \
    $goals [cell footprint_over]

# SHAPES BEYOND THE BOUNDARY
refused footprint/left "footprint: footprint_left: metal1 -0.050 0.200 0.100 0.300 crosses the left edge" $goals [cell footprint_left]
refused footprint/right "footprint: footprint_right: metal1 0.900 0.200 1.050 0.300 crosses the right edge" $goals [cell footprint_right]
refused footprint/pad_top "footprint: footprint_pad_top: metal1 0.250 0.570 0.350 0.620 crosses the top edge where no shape*" \
    $goals [cell footprint_pad_top]
refused footprint/pad_bottom "footprint: footprint_pad_bottom: metal1 0.250 -0.120 0.350 -0.070 crosses the bottom edge where no shape*" \
    $goals [cell footprint_pad_bottom]

# MISSING OR GARBLED INPUTS
refused footprint/no_boundary "footprint: footprint_no_boundary: has no FIXED_BBOX boundary" $goals [cell footprint_no_boundary]
refused footprint/no_goal "footprint: footprint_no_goal: no goal footprint_no_goal.area_um2 in *" $goals [cell footprint_no_goal]
refused footprint/missing_cell "footprint: no_such: cannot judge: stenmag: cannot read *" $goals [cell no_such]
refused footprint/garbled_cell "footprint: garbled: cannot judge: * unreadable rect *" $goals [file join $cases garbled.mag]
refused footprint/missing_goals "footprint: cannot read goals: no configuration *" [file join $folder no_such.toml] [cell footprint_clean]
refused footprint/garbled_goals "footprint: cannot read goals: * unreadable goal line 'max = half'" [file join $folder goals_garbled.toml] [cell footprint_clean]
gives footprint/no_cell {2 {footprint: usage: tclsh checks/footprint.tcl CONFIGURATION.toml CELL.mag ...}} {footprint $goals}
puts done
