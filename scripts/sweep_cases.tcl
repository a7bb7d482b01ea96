set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root tests cases sweep]
if {$argc == 1} {
    set folder [file normalize [lindex $argv 0]]
}

# SETS
# Each regular set as cell, primitive and params. The switch sets are written by hand in the same folder.
set sets {
    sweep_diffpair_n_abba       diffpair  {device nfet_01v8 w 0.42 l 0.15 units 2 fingers 2 pattern ABBA dummies 1 ring p}
    sweep_diffpair_n_abab_fine  diffpair  {device nfet_01v8 w 0.425 l 0.15 units 2 fingers 2 pattern ABAB dummies 1 ring p}
    sweep_diffpair_p_cc         diffpair  {device pfet_01v8 w 1.0 l 0.5 units 2 fingers 4 pattern cc dummies 2 ring n}
    sweep_mirror_n_abba         mirror    {device nfet_01v8 w 2.5 l 1.0 units {1 2} fingers 2 pattern ABBA dummies 1 ring p}
    sweep_mirror_n_cc_unequal   mirror    {device nfet_01v8 w 0.5 l 0.5 units {2 6} fingers 2 pattern cc dummies 1 ring p}
    sweep_mirror_p_cc           mirror    {device pfet_01v8 w 0.84 l 0.5 units 2 fingers 2 pattern cc dummies 1 ring n}
    sweep_mirror_p_abab         mirror    {device pfet_01v8 w 1.5 l 0.15 units {2 4} fingers 2 pattern ABAB dummies 1 ring n}
    sweep_cascode_n_abab        cascode   {device nfet_01v8 w 1.0 l 0.5 units 2 fingers 2 pattern ABAB dummies 1 ring p}
    sweep_cascode_p_abba        cascode   {device pfet_01v8 w 0.42 l 2.0 units 2 fingers 2 pattern ABBA dummies 1 ring n}
    sweep_crosspair_n_cc        crosspair {device nfet_01v8 w 0.84 l 0.15 units 2 fingers 2 pattern cc dummies 1 ring p}
    sweep_crosspair_p_abab      crosspair {device pfet_01v8 w 2.0 l 0.15 units 2 fingers 2 pattern ABAB dummies 1 ring n}
    sweep_decap_n               decap     {device nfet_01v8 w 2.5 l 2.5 units 2 fingers 2 dummies 1 ring p}
    sweep_decap_p               decap     {device pfet_01v8 w 1.0 l 1.0 units 2 fingers 4 dummies 1 ring n}
    sweep_dummy_n               dummy     {device nfet_01v8 w 0.42 l 0.15 units 2 ring p}
    sweep_dummy_p               dummy     {device pfet_01v8 w 1.0 l 0.5 units 3 ring none}
    sweep_mimarray              mimarray  {device cap_mim_m3_1 w 3.0 l 3.0 groups {A 4 B 4} rows 4 columns 2 placement cc
                                           pads centre row_pitch 6.46 dummies 1 ring none}
    sweep_mirror_n_cc_odd       mirror    {device nfet_01v8 w 0.5 l 0.5 units {1 3} fingers 2 pattern cc dummies 1 ring p}
    sweep_diffpair_n_abba_odd   diffpair  {device nfet_01v8 w 0.5 l 0.5 units 3 fingers 2 pattern ABBA dummies 1 ring p}
    sweep_crosspair_n_abab_odd  crosspair {device nfet_01v8 w 0.5 l 0.15 units 3 fingers 2 pattern ABAB dummies 1 ring p}
    sweep_cascode_p_unknown_key cascode   {device pfet_01v8 w 0.5 l 0.5 units 2 fingers 2 pattern ABBA dummies 1 ring n
                                           spacing 0.46}
    sweep_decap_n_long_row      decap     {device nfet_01v8 w 2.5 l 2.5 units 2 fingers 2 dummies 1 ring none}
    sweep_decap_p_wrong_ring    decap     {device pfet_01v8 w 1.0 l 1.0 units 2 fingers 2 dummies 1 ring p}
    sweep_diffpair_p_off_grid   diffpair  {device pfet_01v8 w 0.4225 l 0.15 units 2 fingers 2 pattern cc dummies 1 ring n}
    sweep_mimarray_narrow       mimarray  {device cap_mim_m3_1 w 2.5 l 2.5 groups {A 2 B 2} rows 2 columns 2 placement cc
                                           pads centre row_pitch 6.46 dummies 1 ring none}
}

# NETS
# Ports and the drain, gate and source of devices A and B; the body is the last port.
set circuits {
    diffpair  {ports {DA DB GA GB S} A {DA GA S} B {DB GB S}}
    mirror    {ports {REF OUT} A {REF REF BODY} B {OUT REF BODY}}
    cascode   {ports {D G1 G2 S} A {X G1 S} B {D G2 X}}
    crosspair {ports {A B S} A {A B S} B {B A S}}
}

proc body {device} {
    return [expr {$device eq "pfet_01v8" ? "VDD" : "VSS"}]
}

proc device_line {name nets device w l} {
    return "$name [join $nets] sky130_fd_pr__$device w=$w l=$l"
}

# NETLISTS
proc netlist {cellname primitive params} {
    global circuits
    set device [dict get $params device]
    set w [dict get $params w]
    set l [dict get $params l]
    set lines {}
    switch -- $primitive {
        diffpair - mirror - cascode - crosspair {
            set body [body $device]
            set circuit [dict get $circuits $primitive]
            set units [dict get $params units]
            if {[llength $units] == 1} {
                set units [list $units $units]
            }
            lappend lines ".subckt $cellname [join [dict get $circuit ports]] $body"
            foreach letter {A B} count $units {
                set nets [string map [list BODY $body] [dict get $circuit $letter]]
                for {set i 1} {$i <= $count * [dict get $params fingers]} {incr i} {
                    lappend lines [device_line X$letter$i [concat $nets $body] $device $w $l]
                }
            }
        }
        decap {
            # The gate sits on the supply that the body is not on.
            set body [body $device]
            set gate [expr {$body eq "VSS" ? "VDD" : "VSS"}]
            lappend lines ".subckt $cellname VDD VSS"
            for {set i 1} {$i <= [dict get $params units] * [dict get $params fingers]} {incr i} {
                lappend lines [device_line XC$i [list $body $gate $body $body] $device $w $l]
            }
        }
        dummy {
            set body [body $device]
            lappend lines ".subckt $cellname $body"
            for {set i 1} {$i <= [dict get $params units] * 2} {incr i} {
                lappend lines [device_line XD$i [lrepeat 4 $body] $device $w $l]
            }
        }
        mimarray {
            # Placement cc with two columns puts one unit of each group in every row.
            set rows [dict get $params rows]
            set ports {TA TB}
            for {set r 0} {$r < $rows} {incr r} {
                lappend ports A_R$r B_R$r
            }
            lappend lines ".subckt $cellname [join $ports] VSS"
            for {set r 0} {$r < $rows} {incr r} {
                foreach group {A B} {
                    lappend lines [device_line XC$group$r [list T$group ${group}_R$r] $device $w $l]
                }
            }
        }
    }
    lappend lines .ends
    return $lines
}

# WRITING
proc write_file {path lines} {
    set fd [open $path w]
    puts $fd [join $lines \n]
    close $fd
}

file mkdir $folder
foreach {cellname primitive params} $sets {
    set params [regsub -all {\s+} [string trim $params] { }]
    write_file [file join $folder $cellname.params.tcl] [list \
        "# Written by scripts/sweep_cases.tcl from its table of sets" \
        "dict create $params"]
    write_file [file join $folder $cellname.spice] [concat \
        [list "* Written by scripts/sweep_cases.tcl from its table of sets"] \
        [netlist $cellname $primitive $params]]
}
puts "wrote [expr {[llength $sets] / 3}] sets to $folder"
