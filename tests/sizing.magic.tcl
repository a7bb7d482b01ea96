source [file join [file dirname [info script]] lib.tcl]
set stenmag::build [file join $root build tests magic]
file delete -force $stenmag::build
addpath [file join $root tech sky130 leaf]

proc drawn {name} {
    return [stenmag::mag_read [file join $stenmag::build mag $name.mag]]
}

# Extract the sized leaf alone and read back its device sizes
proc extracted {name} {
    set folder [file join $stenmag::build ext]
    file mkdir $folder
    load $name
    extract path $folder
    extract all
    ext2spice lvs
    ext2spice -p $folder -o [file join $folder $name.spice]
    set fd [open [file join $folder $name.spice]]
    set text [read $fd]
    close $fd
    return [lsort -unique [regexp -all -inline {w=\S+ l=\S+} $text]]
}

# SIZED LEAVES
foreach {case w l} {l_half 0.42 0.5 w_two 2.0 0.15} {
    if {[catch {stenmag::leaf_sized unit_nfet $w $l "diffpair d"} plan]} {
        report sizing/${case}_built 0 $plan
        continue
    }
    set name [dict get $plan name]
    set cell [drawn $name]
    report sizing/${case}_built 1
    gives sizing/${case}_ports_on_track {} {stenmag::off_track [stenmag::mag_ports $cell]}
    gives sizing/${case}_ports_as_planned [dict get $plan ports] {stenmag::mag_ports $cell}
    gives sizing/${case}_bbox [dict get $plan bbox] {stenmag::mag_bbox $cell}
    gives sizing/${case}_extracted [list [format "w=%g l=%g" $w $l]] {extracted $name}
}

# A NAME HELD BY ANOTHER DRAWING
cellname create unit_nfet_w0p50_l0p50
load unit_nfet_w0p50_l0p50
property stenmag_size "0.505 0.5"
refuses sizing/collision_in_session "diffpair d: the sized leaf unit_nfet_w0p50_l0p50 is already drawn at w l '0.505 0.5', not at 0.5 0.5" {
    stenmag::leaf_sized unit_nfet 0.5 0.5 "diffpair d"
}
set stale [file join $stenmag::build mag unit_nfet_w0p60_l0p50.mag]
file mkdir [file dirname $stale]
set fd [open $stale w]
puts $fd "magic\ntech sky130A\nmagscale 1 2\n<< properties >>\nstring stenmag_size 0.6 0.55\n<< end >>"
close $fd
refuses sizing/collision_on_disk "diffpair d: the sized leaf * is already drawn at w l '0.6 0.55', not at 0.6 0.5" {
    stenmag::leaf_sized unit_nfet 0.6 0.5 "diffpair d"
}

# A LEAF OPENED READ-ONLY
load unit_nfet -silent
cellname writeable unit_nfet false
refuses sizing/read_only_refused "diffpair d: the leaf unit_nfet opened read-only, so it cannot be stretched to w 0.7 l 0.5" {
    stenmag::leaf_sized unit_nfet 0.7 0.5 "diffpair d"
}
gives sizing/read_only_nothing_written 0 {file exists [file join $stenmag::build mag unit_nfet_w0p70_l0p50.mag]}
cellname writeable unit_nfet true

# REFUSED SIZES WRITE NOTHING
refuses sizing/below_base_refused "diffpair d: w 0.4 um is below the leaf unit_nfet base of 0.42 um" {
    stenmag::leaf_sized unit_nfet 0.4 0.5 "diffpair d"
}
gives sizing/below_base_nothing_written 0 {file exists [file join $stenmag::build mag unit_nfet_w0p40_l0p50.mag]}

# REFUSED PARAMS WRITE NOTHING
set params [source [file join $root primitives diffpair diffpair.params.tcl]]
dict set params ring P
refuses params/refused_in_magic "diffpair diffpair: ring 'P' is not one of none, p, n" {
    stenmag::diffpair diffpair $params [file join $root primitives diffpair diffpair.spice]
}
gives params/refused_nothing_written 0 {file exists [file join $stenmag::build mag diffpair.mag]}
puts done
quit -noprompt
