set status 0
if {[catch {
    set root [pwd]
    lappend auto_path [file join $root lib]
    package require stenmag

    # Keep file locking off. A leaf that a parallel run holds locked opens read-only, and stenmag refuses
    # to size it, so parallel builds would fail.
    locking disable

    # Sources and views default to primitives/PRIMITIVE/ and build/
    set primitive $env(STENMAG_PRIMITIVE)
    set cellname $env(STENMAG_CELL)
    set folder [file join $root primitives $primitive]
    if {[info exists env(STENMAG_SOURCE)]} {
        set folder [file join $root $env(STENMAG_SOURCE)]
    }
    if {[info exists env(STENMAG_BUILD)]} {
        set stenmag::build [file join $root $env(STENMAG_BUILD)]
    }
    addpath [file join $root tech sky130 leaf]
    addpath [file join $stenmag::build mag]

    set params [source [file join $folder $cellname.params.tcl]]
    set pins [stenmag::primitive $primitive $cellname $params [file join $folder $cellname.spice]]
    stenmag::export $cellname $pins
} problem]} {
    puts stderr "error: $problem"
    set status 1
}
exit $status
