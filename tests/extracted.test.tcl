source [file join [file dirname [info script]] lib.tcl]

# Read the devices of one subcircuit of a flat ext2spice netlist as {name nets model}
proc devices_of {path cellname} {
    set text [read_text $path]
    regsub -all {\n\+} $text { } text
    set inside 0
    set devices {}
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set inside [expr {[lindex $words 1] eq $cellname}]
                incr found $inside
            }
            .ends {
                set inside 0
            }
            x* {
                if {$inside} {
                    lappend devices [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
                }
            }
        }
    }
    if {!$found} {
        error "no subcircuit $cellname in $path"
    }
    return $devices
}

# DUMMY ROWS
# The sign-off pex check cannot judge a cell whose one net is the body, so the build's own extraction stands in.
proc dummy_row {name path leaves} {
    if {[catch {devices_of $path $name} instances]} {
        report extracted/${name}_read 0 $instances
        return
    }
    report extracted/${name}_leaves [expr {[llength $instances] == $leaves}] "[llength $instances] dummy leaves, $leaves wanted"
    set stray {}
    foreach instance $instances {
        lassign $instance instance_name nets model
        foreach net $nets {
            if {$net ne "VSS"} {
                lappend stray "$instance_name $net"
            }
        }
    }
    report extracted/${name}_all_on_body [expr {$stray eq {}}] "terminals off VSS: $stray"
    if {[catch {devices_of $path [lindex [lindex $instances 0] 2]} fingers]} {
        report extracted/${name}_fingers 0 $fingers
    } else {
        report extracted/${name}_fingers [expr {[llength $fingers] == 2}] "[llength $fingers] fingers in each leaf, 2 wanted"
    }
}

dummy_row dummy [file join $root build spice dummy.spice] 4
dummy_row sweep_dummy_n [file join $root build sweep spice sweep_dummy_n.spice] 2

refuses extracted/missing "*couldn?t open*" {devices_of [file join $cases no_such.spice] dummy}
refuses extracted/wrong_cell "no subcircuit dummy in *" {devices_of [file join $cases subckt_garbled.spice] dummy}
puts done
