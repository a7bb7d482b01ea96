package ifneeded stenmag 0.1 [list apply {{dir} {
    foreach part {grid leaf place ring route build primitives export} {
        source [file join $dir $part.tcl]
    }
    package provide stenmag 0.1
}} $dir]
