source [file join [file dirname [info script]] lib.tcl]
set stenmag::build [file join $root build tests sweep]
file delete -force $stenmag::build
addpath [file join $root tech sky130 leaf]
addpath [file join $stenmag::build mag]
set folder [file join $cases sweep]

# REFUSED SETS
# Each NAME.refused holds the one error that the set must give, and no view of the cell may be written.
foreach path [lsort [glob -directory $folder *.refused]] {
    set cellname [file rootname [file tail $path]]
    regexp {^sweep_([a-z]+)} $cellname -> primitive
    set expected [string trim [read_text $path]]
    set params [source [file join $folder $cellname.params.tcl]]
    if {![catch {stenmag::primitive $primitive $cellname $params [file join $folder $cellname.spice]} message]} {
        set message "no error, the cell was drawn"
    }
    gives sweep/${cellname}_refused $expected {set message}
    gives sweep/${cellname}_nothing_written {} {
        lmap path [glob -nocomplain -directory $stenmag::build */$cellname.*] {file tail $path}
    }
}
puts done
quit -noprompt
