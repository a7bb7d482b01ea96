set status 0
if {[catch {
    set root [pwd]
    lappend auto_path [file join $root lib]
    package require stenmag

    # Keep file locking off. A leaf that a parallel run holds locked opens read-only, and stenmag refuses
    # to size it, so parallel builds would fail.
    locking disable

    addpath [file join $root tech sky130 leaf]
    addpath [file join $root build mag]
    set cellname [file tail $env(STENMAG_BLOCK)]
    set pins [source [file join $root blocks $env(STENMAG_BLOCK).tcl]]
    stenmag::export $cellname $pins
} problem]} {
    puts stderr "error: $problem"
    set status 1
}
exit $status
