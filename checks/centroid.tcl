source [file join [file dirname [info script]] common.tcl]

proc judge {top} {
    set matched_kinds {diffpair mirror cascode crosspair}
    set plain_kinds {switch dummy decap}
    set properties [dict get $top properties]
    if {![dict exists $properties stenmag_primitive]} {
        return [list "no stenmag_primitive property"]
    }
    set primitive [dict get $properties stenmag_primitive]
    if {$primitive ni [concat $matched_kinds $plain_kinds]} {
        return [list "stenmag_primitive '$primitive' is not one of [join [concat $matched_kinds $plain_kinds] {, }]"]
    }
    if {![dict exists $properties stenmag_matched]} {
        if {$primitive in $matched_kinds} {
            return [list "a $primitive needs the stenmag_matched property"]
        }
        return {}
    }
    set matched [dict get $properties stenmag_matched]
    if {$matched eq {} && $primitive in $matched_kinds} {
        return [list "stenmag_matched is empty on a $primitive"]
    }
    set indices [lmap device $matched {expr {[string is digit -strict $device] ? [scan $device %d] : -1}}]
    if {-1 in $indices || [llength [lsort -unique $indices]] != [llength $indices]} {
        return [list "stenmag_matched '$matched' is not a list of distinct device indices"]
    }

    # UNIT CENTRES
    set centres [dict create]
    set unnamed {}
    dict for {instance use} [dict get $top uses] {
        if {![regexp {^r[0-9]+_[0-9]+_unit([0-9]*)$} $instance -> device]} {
            continue
        }
        if {$device eq {}} {
            lappend unnamed $instance
            continue
        }
        lassign [checks::outline $top $instance] x1 y1 x2 y2
        dict lappend centres [scan $device %d] [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    set problems {}
    if {$unnamed ne {}} {
        lappend problems "unit instances [join $unnamed {, }] name no device (unit<k>)"
    }
    set all {}
    foreach device $indices {
        if {![dict exists $centres $device]} {
            lappend problems "matched device $device has no unit instances"
            continue
        }
        lappend all {*}[dict get $centres $device]
    }
    if {$problems ne {}} {
        return $problems
    }

    # OFFSETS
    # One manufacturing step off fails, so the offset must stay below it.
    set step [stenmag::rule grid db]
    set tolerance [checks::length $top $step]
    lassign [mean $all] cx cy
    foreach device $indices {
        set places [dict get $centres $device]
        lassign [mean $places] x y
        set dx [expr {$x - $cx}]
        set dy [expr {$y - $cy}]
        if {abs($dx) > $tolerance - 1e-6 || abs($dy) > $tolerance - 1e-6} {
            set count [llength $places]
            lappend problems "device $device centroid is [checks::um $top $dx] um in x and [checks::um $top $dy] um in y\
                off the centroid of all matched units ($count unit[expr {$count == 1 ? {} : {s}}],\
                each offset must stay below [format %.3f $step] um)"
        }
    }
    return $problems
}

proc mean {points} {
    set sx 0.0
    set sy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    return [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
}

checks::main centroid judge $argv
