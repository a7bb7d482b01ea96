package ifneeded stenmag 0.1 [list apply {{dir} {
    foreach part {grid table leaf place ring route band build primitives block mimarray export} {
        source [file join $dir $part.tcl]
    }
    package provide stenmag 0.1
}} $dir]
