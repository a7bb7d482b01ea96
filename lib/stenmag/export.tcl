# VIEWS (Magic)
# GDS, LEF, the extracted netlist and the pin list of the cell in the edit window.

proc stenmag::export {cellname pins} {
    variable build
    foreach folder {gds lef spice ext pins} {
        file mkdir [file join $build $folder]
    }
    select top cell
    gds write [file join $build gds $cellname.gds]
    lef write [file join $build lef $cellname.lef]

    extract path [file join $build ext]
    extract all
    ext2spice lvs
    ext2spice -p [file join $build ext] -o [file join $build spice $cellname.spice]
    write_pins [file join $build pins $cellname.pins] $pins
}

proc stenmag::write_pins {path pins} {
    set fd [open $path w]
    puts $fd [format "%-12s %-9s %-8s %s" name direction type side]
    foreach pin $pins {
        lassign $pin name direction use side
        puts $fd [format "%-12s %-9s %-8s %s" $name $direction $use $side]
    }
    close $fd
}
