set out [file dirname [file normalize [info script]]]

proc write {name text} {
    global out
    set fd [open [file join $out $name.mag] w]
    puts -nonewline $fd "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n[string trimleft $text \n]<< end >>\n"
    close $fd
}

proc uses {list} {
    set text {}
    foreach {cell instance transform box} $list {
        append text "use $cell  $instance\ntimestamp 0\ntransform $transform\nbox $box\n"
    }
    return $text
}

proc layers {list} {
    set text {}
    foreach {layer rects} $list {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect $rect\n"
        }
    }
    return $text
}

# PRIMITIVE
# A switch primitive of two rows of three fingers from the kit's leaves, an n row at y 0 and a p row at
# y 544, each an off finger, a switch and an off finger. It draws no tap and no wire of its own, as
# cim_row_drive does, so its body and gate wiring come from the block.
set switch_n {-33 0 121 340}
set switch_p {-65 0 157 340}
write dummies_tapless "[uses [list \
    switch_n r1_1_dummy {1 0 0 0 -1 340} $switch_n \
    switch_n r1_2_switch {1 0 92 0 1 0} $switch_n \
    switch_n r1_3_dummy {1 0 184 0 -1 340} $switch_n \
    switch_p r2_1_dummy {1 0 0 0 -1 884} $switch_p \
    switch_p r2_2_switch {1 0 92 0 1 544} $switch_p \
    switch_p r2_3_dummy {1 0 184 0 -1 884} $switch_p]]<< properties >>
string FIXED_BBOX 0 0 276 884
string stenmag_primitive switch
string stenmag_ring none
"

# BLOCK
# The primitive stands at x 184 and y 68, with a p tap left of its n row and an n tap left of its p row. The
# off fingers' gates lie at x 167 to 201 and 351 to 385, y 68 to 158 in the n row and 612 to 702 in the
# p row. An mcon on each gate meets a met1 rail that overlaps the tap's met1.
set tap_p {tap_p body_p {1 0 0 0 1 0} {69 41 115 167}}
set tap_n {tap_n body_n {1 0 0 0 1 612} {0 0 184 272}}
set row {dummies_tapless row {1 0 184 0 1 68} {-65 0 341 884}}
set mcons {{167 96 201 130} {351 96 385 130} {167 640 201 674} {351 640 385 674}}
set vss_rail {69 90 391 136}
set vdd_rail {69 634 391 680}

proc block {name parts mcons metal1 {labels {}} {bbox {0 0 460 952}}} {
    set text [layers [list viali $mcons metal1 $metal1]]
    append text [uses [concat {*}$parts]]
    append text "<< labels >>\n"
    set port 0
    foreach {label rect use} [concat {VSS {69 113 69 113} ground VDD {69 657 69 657} power} $labels] {
        incr port
        append text "rlabel metal1 $rect 0 $label\nport $port nsew $use bidirectional\n"
    }
    append text "<< properties >>\nstring FIXED_BBOX $bbox\nstring stenmag_block $name\nstring stenmag_ring none\n"
    write $name $text
}

block dummies_tapless_clean [list $tap_p $tap_n $row] $mcons [list $vss_rail $vdd_rail]

# ONE-CHANGE COPIES
# The VSS rail stops after the left n gate, and the right n gate's mcon meets a met1 wire IN
block dummies_tapless_signal [list $tap_p $tap_n $row] $mcons [list {69 90 207 136} {345 90 460 136} $vdd_rail] \
    {IN {460 113 460 113} signal}

# Both taps left out
block dummies_tapless_no_tap [list $row] $mcons [list $vss_rail $vdd_rail]

# The n tap drawn where the p tap was and the p tap where the n tap was
block dummies_tapless_swapped [list [lreplace $tap_n 2 2 {1 0 0 0 1 0}] [lreplace $tap_p 2 2 {1 0 0 0 1 612}] $row] $mcons [list $vss_rail $vdd_rail]

# A second placement of the primitive at x 644, whose gates no wire reaches
block dummies_tapless_twice [list $tap_p $tap_n $row {dummies_tapless row_2 {1 0 644 0 1 68} {-65 0 341 884}}] \
    $mcons [list $vss_rail $vdd_rail] {} {0 0 920 952}

# The primitive named by a cell that has no file
block dummies_tapless_missing [list $tap_p $tap_n [lreplace $row 0 0 dummies_tapless_gone]] $mcons [list $vss_rail $vdd_rail]

# The VSS rail's rect without its top edge
block dummies_tapless_garbled [list $tap_p $tap_n $row] $mcons [list [lrange $vss_rail 0 2] $vdd_rail]
