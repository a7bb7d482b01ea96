source [file join [file dirname [info script]] lib.tcl]
set stenmag::build [file join $root build tests block]
file delete -force $stenmag::build
addpath [file join $root tech sky130 leaf]
drc style drc(full)
set folder [file join $root tests cases block]
set mag [file join $stenmag::build mag]
set ext [file join $stenmag::build ext]

proc drc_errors {name} {
    load $name
    select top cell
    drc check
    drc catchup
    set errors {}
    foreach {why boxes} [drc listall why] {
        lappend errors "$why x[llength $boxes]"
    }
    return $errors
}

# Devices of the cell extracted flat, as {model w l gate body {drain source}} with the two diffusion
# nodes sorted, since extraction may name either one the drain.
proc flat_devices {name} {
    global ext
    file mkdir $ext
    load $name
    select top cell
    extract path $ext
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -p $ext -o [file join $ext $name.spice]
    set fd [open [file join $ext $name.spice]]
    set text [read $fd]
    close $fd
    regsub -all {\n\+} $text { } text
    set devices {}
    set pattern {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+) .*\mw=(\S+) l=(\S+)}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> drain gate source body model w l]} {
            lappend devices [list $model $w $l $gate $body [lsort [list $drain $source]]]
        }
    }
    return $devices
}

# PRIMITIVES
foreach cell {block_mirror block_switch} primitive {mirror switch} {
    set params [source [file join $folder $cell.params.tcl]]
    if {[catch {stenmag::primitive $primitive $cell $params [file join $folder $cell.spice]} problem]} {
        report block/${cell}_built 0 $problem
    } else {
        report block/${cell}_built 1
    }
}

# BLOCK
# A tail mirror below two switches: the left switch drives the right one, and the right switch and the
# mirror share OUT.
set rows {{{tail block_mirror}} {{left block_switch} {right block_switch}}}
set nets [dict create \
    VSS {{tail VSS} {left VSS} {right VSS}} \
    VDD {{left VDD} {right VDD}} \
    MID {{left OUT} {right IN}} \
    OUT {{tail OUT} {right OUT}}]
set ports {{VSS inout ground} {OUT output signal}}
gives block/pins {{VSS inout ground top} {OUT output signal top}} {stenmag::block block_test $rows $nets $ports}
set path [file join $mag block_test.mag]
set cell [stenmag::mag_read $path]
gives block/outline {0 0 3220 1904} {stenmag::mag_bbox $cell}
gives block/properties {block_test none} {
    list [dict get $cell properties stenmag_block] [dict get $cell properties stenmag_ring]
}

# DRC
# Magic's full rules, which hold no rule that only a whole chip meets, so the block must come out clean.
gives block/drc {} {drc_errors block_test}

# LAYOUT CHECKS
# The centroid and dummies checks judge the cell they are given as a primitive of leaves, so they fail a
# block until they learn to judge its primitives instead.
foreach check {grid centroid dummies rings} {
    set ok [expr {![catch {exec tclsh [file join $root checks $check.tcl] $path} output]}]
    report block/check_$check $ok [string map {\n {; }} $output]
}

# EXTRACTION
# The block's devices must be its primitives' devices with each routed pin renamed to its net. Each
# net carries one name in the flat netlist: its port, or one of its pins as instance/pin.
set primitive_devices [dict create]
foreach cell {block_mirror block_switch} {
    dict set primitive_devices $cell [flat_devices $cell]
}
set devices [flat_devices block_test]
set names [lsort -unique [concat {*}[lmap device $devices {concat [lrange $device 3 4] {*}[lindex $device 5]}]]]
set called [dict create]
dict for {net pins} $nets {
    set candidates [lmap pin $pins {join $pin /}]
    if {[lsearch -index 0 $ports $net] >= 0} {
        lappend candidates $net
    }
    set found [lmap name $candidates {expr {$name in $names ? $name : [continue]}}]
    gives block/net_${net}_one_name 1 {llength $found}
    dict set called $net [lindex $found 0]
}
set expected {}
foreach row $rows {
    foreach pair $row {
        lassign $pair instance cell
        set renamed [dict create]
        dict for {net pins} $nets {
            foreach pin $pins {
                if {[lindex $pin 0] eq $instance} {
                    dict set renamed [lindex $pin 1] [dict get $called $net]
                }
            }
        }
        foreach device [dict get $primitive_devices $cell] {
            lassign $device model w l gate body diffusions
            set nodes [lmap node [concat $gate $body $diffusions] {
                expr {[dict exists $renamed $node] ? [dict get $renamed $node] : "$instance/$node"}
            }]
            lappend expected [list $model $w $l {*}[lrange $nodes 0 1] [lsort [lrange $nodes 2 3]]]
        }
    }
}
gives block/extracted [lsort $expected] {lsort $devices}
puts done
quit -noprompt
