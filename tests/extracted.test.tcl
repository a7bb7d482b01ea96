source [file join [file dirname [info script]] lib.tcl]

# Read the devices of one subcircuit of a flat ext2spice netlist as {name nets model}
proc devices_of {path cellname} {
    set fd [open $path]
    set text [read $fd]
    close $fd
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

# DUMMY ROW
# The sign-off pex check cannot judge a cell whose one net is the body, so the build's own extraction stands in.
set path [file join $root build spice dummy.spice]
if {[catch {devices_of $path dummy} instances]} {
    report extracted/dummy_read 0 $instances
} else {
    report extracted/dummy_leaves [expr {[llength $instances] == 4}] "[llength $instances] dummy leaves, 4 wanted"
    set stray {}
    foreach instance $instances {
        lassign $instance name nets model
        foreach net $nets {
            if {$net ne "VSS"} {
                lappend stray "$name $net"
            }
        }
    }
    report extracted/dummy_all_on_body [expr {$stray eq {}}] "terminals off VSS: $stray"
    if {[catch {devices_of $path [lindex [lindex $instances 0] 2]} fingers]} {
        report extracted/dummy_fingers 0 $fingers
    } else {
        report extracted/dummy_fingers [expr {[llength $fingers] == 2}] "[llength $fingers] fingers in each leaf, 2 wanted"
    }
}

refuses extracted/missing "*couldn?t open*" {devices_of [file join $cases no_such.spice] dummy}
refuses extracted/wrong_cell "no subcircuit dummy in *" {devices_of [file join $cases subckt_garbled.spice] dummy}
puts done
