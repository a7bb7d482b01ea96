source [file join [file dirname [info script]] lib.tcl]

set folder [file join $cases checks]

# Run a check in its own tclsh and return its exit status and output
proc run_check {check path} {
    global root
    set status 0
    if {[catch {exec tclsh [file join $root checks $check.tcl] $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        # exec adds this line of its own when the child exits non-zero.
        regsub {\n?child process exited abnormally$} $output {} output
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run ($output)"}]
    }
    return [list $status $output]
}

proc case_path {file} {
    global folder
    return [expr {[file pathtype $file] eq "absolute" ? $file : [file join $folder $file.mag]}]
}

proc passes {name check file} {
    set path [case_path $file]
    lassign [run_check $check $path] status output
    set cell [file rootname [file tail $path]]
    report $name [expr {$status eq "0" && $output eq "$check: $cell clean"}] "status $status, output '$output'"
}

# Exit status 1, a line matching each wanted pattern and none matching an unwanted one
proc fails {name check file wanted {unwanted {}}} {
    set path [case_path $file]
    lassign [run_check $check $path] status output
    set cell [file rootname [file tail $path]]
    set lines [split $output \n]
    set why {}
    if {$status ne "1"} {
        lappend why "status $status"
    }
    foreach line $lines {
        if {![string match "$check: $cell: *" $line]} {
            lappend why "a line not of the form '$check: $cell: ...'"
        }
    }
    foreach pattern $wanted {
        if {[lsearch -glob $lines "$check: $cell: $pattern"] < 0} {
            lappend why "no line like '$pattern'"
        }
    }
    foreach pattern $unwanted {
        if {[lsearch -glob $lines "$check: $cell: $pattern"] >= 0} {
            lappend why "a line like '$pattern'"
        }
    }
    report $name [expr {$why eq {}}] "[join $why {, }]; output '$output'"
}

# INPUTS NO CHECK CAN JUDGE
foreach check {grid centroid dummies rings} {
    fails check/${check}_missing $check no_such {"cannot judge: stenmag: cannot read *"}
    fails check/${check}_empty $check empty {"cannot judge: stenmag: * is not a Magic cell"}
    fails check/${check}_garbled $check garbled {"cannot judge: * line 6: unreadable rect 'rect 0 326 920'"}
    fails check/${check}_garbled_use $check garbled_use {"cannot judge: * line 7: unreadable transform 'transform 1 0 0 0 1'"}
    fails check/${check}_missing_leaf $check missing_leaf {"cannot judge: no file for subcell no_such_leaf in *"}
    fails check/${check}_array $check array {"cannot judge: * arrayed uses are not read"}
    fails check/${check}_directory $check $folder {"cannot judge: *"}
}
fails check/grid_blank grid blank {"holds no shapes or instances"}
fails check/centroid_blank centroid blank {"no stenmag_primitive property"}
fails check/dummies_blank dummies blank {"holds no leaf instances"}
fails check/rings_blank rings blank {"no stenmag_ring property"}

# GRID
passes check/grid_clean grid grid_clean
passes check/grid_fine_clean grid grid_fine_clean
fails check/grid_origin_off grid grid_origin_off {"instance r1_1_tap origin 0.005 0.000 um is off the 0.460 x 0.340 um placement grid"}
fails check/grid_corner_off grid grid_corner_off {"instance r1_1_tap FIXED_BBOX corner 0.465 0.340 um is off *"} {"*origin*"}
fails check/grid_bbox_off grid grid_bbox_off {"subcell grid_leaf_wide: FIXED_BBOX * is 0.465 x 0.340 um, not a whole number of *"}
fails check/grid_wire_off grid grid_wire_off {
    "metal1 rect 0.000 1.635 4.600 1.775 um: bottom edge at y 1.635 um is not 0.070, 0.115 or 0.130 um below a met1 track *"
    "metal1 rect 0.000 1.635 4.600 1.775 um: top edge at y 1.775 um is not * above a met1 track *"
}
fails check/grid_li1_off grid grid_li1_off {
    "locali rect 1.300 * left edge at x 1.300 um is not 0.085 um left of a li1 track *"
    "locali rect 1.300 * right edge at x 1.470 um *"
}
fails check/grid_fine_off grid grid_fine_off {"metal1 rect 0.000 1.630 4.6025 1.770 um is off the 5 nm grid (magscale 1 4)"} {"*edge*"}

# CENTROID
passes check/centroid_clean centroid centroid_clean
passes check/centroid_switch centroid centroid_switch
fails check/centroid_device0_worse centroid centroid_device0_worse \
    {"device 0 centroid is 0.005 um in x and 0.000 um in y off *"} {"device 1 *"}
fails check/centroid_device1_worse centroid centroid_device1_worse \
    {"device 1 centroid is 0.000 um in x and 0.005 um in y off *"} {"device 0 *"}
fails check/centroid_no_matched centroid centroid_no_matched {"a mirror needs the stenmag_matched property"}
fails check/centroid_no_units centroid centroid_no_units {"matched device 1 has no unit instances"} {"*device 0*"}
fails check/centroid_unnamed centroid centroid_unnamed {"unit instances r1_2_unit name no device *"}

# DUMMIES
passes check/dummies_clean dummies dummies_clean
fails check/dummies_left_missing dummies dummies_left_missing \
    {"row at y 2.040 um: the left end is r2_2_unit0 (unit_nfet) at x 0.920 um, not a dummy"} {"*right end*" "*y 0.340*"}
fails check/dummies_right_missing dummies dummies_right_missing \
    {"row at y 2.040 um: the right end is r2_4_unit0 (unit_nfet) at x 4.600 um, not a dummy"} {"*left end*" "*y 0.340*"}

# RINGS
passes check/rings_clean rings rings_clean
passes check/rings_none_clean rings rings_none_clean
fails check/rings_gap_tile rings rings_gap_tile {"the ring is open at 1.380 0.680 um: *"} {"*li1*"}
fails check/rings_gap_step rings rings_gap_step {
    "ring tile ring_12 at 1.380 0.685 um is off the grid *"
    "the ring is open at 1.380 0.680 um: *"
}
fails check/rings_diagonal rings rings_diagonal {"the ring is open at 0.000 0.000 um: the flood from outside reaches r1_1_tap"}
fails check/rings_no_property rings rings_no_property {"no stenmag_ring property"}
fails check/rings_bad_kind rings rings_bad_kind {"stenmag_ring 'q' is not one of none, p, n"}
fails check/rings_not_drawn rings rings_not_drawn {"stenmag_ring is p but no ring_p tiles are drawn"}
fails check/rings_wrong_kind rings rings_wrong_kind {
    "ring tile ring_1 (ring_p_corner) is not of kind n"
    "ring tile ring_16 (ring_p) is not of kind n"
    "stenmag_ring is n but no ring_n tiles are drawn"
}
fails check/rings_none_drawn rings rings_none_drawn {"ring tile ring_5 (ring_p) is drawn in a cell with stenmag_ring none"}
fails check/rings_untied rings rings_untied {
    "the ring's li1 reaches no port label of the cell"
    "the ring's li1 reaches the B port of no tap_p instance"
} {"*open*"}
fails check/rings_corner_tie rings rings_corner_tie {"the ring's li1 reaches no port label of the cell"}
fails check/rings_two_nets rings rings_two_nets {"the ring's li1 reaches the ports of more than one net: GA, VSS"}
fails check/rings_untied_tap rings rings_untied_tap {"the ring's li1 reaches the B port of no tap_p instance"} {"*port label*" "*open*"}

# BUILT DIFFERENTIAL PAIR
foreach check {grid centroid dummies rings} {
    passes check/diffpair_$check $check [file join $root build mag diffpair.mag]
}
puts done
