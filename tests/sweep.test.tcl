source [file join [file dirname [info script]] lib.tcl]
set folder [file join $cases sweep]

# LISTS
# The Makefile's SWEEP as cell primitive pairs, and the cells that the primitives run signs off
set makefile [string map [list \\\n { }] [read_text [file join $root Makefile]]]
regexp -line {^SWEEP = (.*)$} $makefile -> pairs
set built [dict create]
foreach pair $pairs {
    dict set built {*}[split $pair :]
}
set config [read_text [file join $root signoff primitives.toml]]
regexp {\ncells = \[([^\]]*)\]} $config -> listed
set signed [regexp -all -inline {[\w.-]+} $listed]

# EVERY SET IS EITHER BUILT OR REFUSED
set sets [lsort [lmap path [glob -directory $folder *.params.tcl] {file rootname [file rootname [file tail $path]]}]]
foreach cellname $sets {
    regexp {^sweep_([a-z]+)} $cellname -> primitive
    gives sweep/${cellname}_has_subcircuit 1 {file exists [file join $folder $cellname.spice]}
    set refused [file exists [file join $folder $cellname.refused]]
    gives sweep/${cellname}_built_or_refused 1 {expr {$refused + [dict exists $built $cellname]}}
    if {!$refused} {
        gives sweep/${cellname}_primitive $primitive {dict get $built $cellname}
        gives sweep/${cellname}_signed_off 1 {expr {$cellname in $signed}}
    }
}
gives sweep/no_stray_cells {} {
    lmap cellname [concat [dict keys $built] [lsearch -all -inline $signed sweep_*]] {
        expr {$cellname in $sets ? [continue] : $cellname}
    }
}

# GENERATED FILES ARE THE SCRIPT'S OUTPUT
set written [file join $root build tests sweep_cases]
file delete -force $written
exec tclsh [file join $root scripts sweep_cases.tcl] $written
gives sweep/generated_files_committed {} {
    lmap path [lsort [glob -directory $written *]] {
        set committed [file join $folder [file tail $path]]
        if {[file exists $committed] && [read_text $committed] eq [read_text $path]} {
            continue
        }
        file tail $path
    }
}

# SIZED LEAVES OF THE BUILT VIEWS
# A sized leaf is one file for all the sweep's cells, so each cell must find the sizes that its params ask for in it.
proc sizes_of {params} {
    set widths {}
    foreach key {w wn wp} {
        if {[dict exists $params $key]} {
            lappend widths {*}[dict get $params $key]
        }
    }
    return [list $widths [dict get $params l]]
}

proc wrong_leaves {cellname} {
    global folder root
    set mag [file join $root build sweep mag]
    lassign [sizes_of [source [file join $folder $cellname.params.tcl]]] widths l
    set cell [stenmag::mag_read [file join $mag $cellname.mag]]
    set wrong {}
    foreach leaf [lsort -unique [lmap use [dict values [dict get $cell uses]] {dict get $use cell}]] {
        set path [file join $mag $leaf.mag]
        if {![file exists $path]} {
            set path [stenmag::leaf_path $leaf]
        }
        set properties [dict get [stenmag::mag_read $path] properties]
        if {![dict exists $properties stenmag_size]} {
            continue
        }
        lassign [dict get $properties stenmag_size] leaf_w leaf_l
        set fits 0
        foreach w $widths {
            if {abs($leaf_w - $w) < 1e-9 && abs($leaf_l - $l) < 1e-9} {
                set fits 1
            }
        }
        if {!$fits} {
            lappend wrong "$leaf is drawn at w $leaf_w l $leaf_l"
        }
    }
    return $wrong
}

foreach cellname [dict keys $built] {
    gives sweep/${cellname}_leaf_sizes {} {wrong_leaves $cellname}
}
puts done
