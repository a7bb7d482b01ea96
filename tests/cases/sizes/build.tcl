set status 0
if {[catch {
    set root [pwd]
    lappend auto_path [file join $root lib]
    package require stenmag
    set folder [file normalize $env(STENMAG_SIZES)]
    set stenmag::build $folder
    addpath [file join $root tech sky130 leaf]
    addpath [file join $folder mag]

    # BUILD OR RELOAD EACH CELL
    foreach cellname $env(STENMAG_CELLS) {
        if {$env(STENMAG_STEP) eq "reload"} {
            load $cellname
            set fd [open [file join $folder pins $cellname.pins]]
            set pins [lmap line [lrange [split [string trim [read $fd]] \n] 1 end] {string trim $line}]
            close $fd
        } else {
            set params [source [file join $folder $cellname.params.tcl]]
            set pins [stenmag::primitive crosspair $cellname $params [file join $folder $cellname.spice]]
        }
        stenmag::export $cellname $pins
    }
} problem]} {
    puts stderr "error: $problem"
    set status 1
}
exit $status
