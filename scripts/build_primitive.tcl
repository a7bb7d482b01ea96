set status 0
if {[catch {
    set root [pwd]
    lappend auto_path [file join $root lib]
    package require stenmag
    addpath [file join $root tech sky130 leaf]
    addpath [file join $root build mag]
    set primitive $env(STENMAG_PRIMITIVE)
    set cellname $env(STENMAG_CELL)
    set folder [file join $root primitives $primitive]
    set params [source [file join $folder $cellname.params.tcl]]
    set pins [stenmag::primitive $primitive $cellname $params [file join $folder $cellname.spice]]
    stenmag::export $cellname $pins
} problem]} {
    puts stderr "error: $problem"
    set status 1
}
exit $status
