source [file join [file dirname [info script]] common.tcl]

proc judge {top} {
    if {[dict exists [dict get $top properties] stenmag_block]} {
        return [checks::each_primitive $top judge]
    }
    set matched_kinds {}
    set plain_kinds {}
    dict for {kind facts} $stenmag::primitives {
        if {[dict get $facts matched]} {
            lappend matched_kinds $kind
        } else {
            lappend plain_kinds $kind
        }
    }
    set properties [dict get $top properties]
    if {![dict exists $properties stenmag_primitive]} {
        return [list "no stenmag_primitive property"]
    }
    set primitive [dict get $properties stenmag_primitive]
    if {$primitive eq "mimarray"} {
        return [mim_groups $top]
    }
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
    if {$matched eq {}} {
        if {$primitive in $matched_kinds} {
            return [list "stenmag_matched is empty on a $primitive"]
        }
        return {}
    }
    set indices [lmap device $matched {expr {[string is digit -strict $device] ? [scan $device %d] : -1}}]
    if {-1 in $indices || [llength [lsort -unique $indices]] != [llength $indices]} {
        return [list "stenmag_matched '$matched' is not a list of distinct device indices"]
    }
    if {[llength $indices] < 2} {
        return [list "stenmag_matched '$matched' names one device, and a matched list needs two or more"]
    }

    # UNITS
    lassign [units $top] units problems
    if {$problems ne {}} {
        return $problems
    }

    # DEVICES
    # The layout does not say which index names which device, so the list is held to the count of devices
    # that the units form, and every device is judged.
    set devices [dict create]
    foreach unit $units {
        dict lappend devices [dict get $unit device] $unit
    }
    set names [lsort -dictionary [dict keys $devices]]
    if {[llength $names] != [llength $indices]} {
        set formed [lmap name $names {
            set count [llength [dict get $devices $name]]
            string cat $name " ($count unit[expr {$count == 1 ? {} : {s}}])"
        }]
        set formed [expr {$formed eq {} ? "none" : [join $formed {, }]}]
        return [list "stenmag_matched names [llength $indices] devices, but the units form [llength $names]: $formed"]
    }

    # OFFSETS
    # One manufacturing step off fails, so the offset must stay below it.
    set step [stenmag::rule grid db]
    set tolerance [checks::length $top $step]
    lassign [gate_centroid $units] cx cy
    foreach name $names {
        set members [dict get $devices $name]
        lassign [gate_centroid $members] x y
        set dx [expr {$x - $cx}]
        set dy [expr {$y - $cy}]
        if {abs($dx) > $tolerance - 1e-6 || abs($dy) > $tolerance - 1e-6} {
            set count [llength $members]
            lappend problems "device $name centroid is [checks::um $top $dx] um in x and [checks::um $top $dy] um in y\
                off the centroid of all matched units ($count unit[expr {$count == 1 ? {} : {s}}],\
                each offset must stay below [format %.3f $step] um)"
        }
    }
    return $problems
}

# UNIT FINDING
# A leaf with gate area is a unit when one of its ports reaches a net that no tap ties, and its device is
# named by the nets of its D and G ports. A leaf whose ports all reach the body is a dummy.
# Returns the units as dicts of instance, device and gates {x1 y1 x2 y2 ...}, and the problems found.
proc units {top} {
    set nets [checks::nets $top]
    set ports [dict get $nets pins]

    set gates [dict create]
    set own 0
    foreach shape [checks::flat $top [dict keys [stenmag::kit gates]]] {
        lassign $shape type x1 y1 x2 y2 instance
        if {$instance eq {}} {
            incr own
        } else {
            dict lappend gates $instance [list $x1 $y1 $x2 $y2]
        }
    }
    set problems {}
    if {$own} {
        lappend problems "the cell draws $own gate rectangle[expr {$own == 1 ? {} : {s}}] of its own, outside any leaf"
    }

    set body {}
    set reached [dict create]
    dict for {key ids} $ports {
        regexp {^(.*),([^,]*)$} $key -> instance port
        dict set reached $instance $port $ids
        if {$port eq "B" && ![dict exists $gates $instance]} {
            lappend body {*}$ids
        }
    }

    set units {}
    dict for {instance rects} $gates {
        set leaf [dict get $top uses $instance cell]
        set on [expr {[dict exists $reached $instance] ? [dict get $reached $instance] : {}}]
        set signals {}
        set loose {}
        dict for {port ids} $on {
            if {$ids eq {}} {
                lappend loose $port
            }
            foreach id $ids {
                if {$id ni $body} {
                    lappend signals [checks::net_name $nets $id]
                }
            }
        }

        # DUMMIES
        if {$signals eq {}} {
            set loose [lsort -unique $loose]
            if {$on eq {}} {
                lappend problems "instance $instance ($leaf) has gate area but no port"
            } elseif {$loose ne {}} {
                lappend problems "instance $instance ($leaf) has gate area, and its [join $loose { and }]\
                    reach[expr {[llength $loose] == 1 ? {es} : {}}] no net, so it is neither a unit nor a dummy"
            }
            continue
        }

        set device {}
        set faults {}
        foreach port {D G} {
            if {![dict exists $on $port]} {
                lappend faults "has no $port port"
            } elseif {[llength [dict get $on $port]] == 0} {
                lappend faults "its $port reaches no net"
            } elseif {[llength [dict get $on $port]] > 1} {
                lappend faults "its $port reaches [join [lmap id [dict get $on $port] {checks::net_name $nets $id}] { and }]"
            } else {
                lappend device $port=[checks::net_name $nets [dict get $on $port]]
            }
        }
        if {$faults ne {}} {
            set signals [lsort -unique $signals]
            lappend problems "instance $instance ($leaf) reaches the signal net[expr {[llength $signals] == 1 ? {} : {s}}]\
                [join $signals {, }] but [join $faults { and }], so its device cannot be told"
            continue
        }
        lappend units [dict create instance $instance device [join $device] gates $rects]
    }
    return [list $units $problems]
}

# MIM GROUPS
# A MiM unit is a leaf with a cap plate whose B port reaches a pin GROUP_R<row>; units that share a top
# plate are told apart by that pin only. Each group's plate-area centroid must meet the centroid of all
# units within a manufacturing step. Dummy units, whose plates are shorted and have no B port, weigh nothing.
proc mim_groups {top} {
    set nets [checks::nets $top]
    set plates [dict create]
    foreach shape [checks::flat $top mimcap] {
        lassign $shape - x1 y1 x2 y2 instance
        dict lappend plates $instance [list $x1 $y1 $x2 $y2]
    }
    set groups [dict create]
    set problems {}
    dict for {instance rects} $plates {
        if {$instance eq {}} {
            lappend problems "the cell draws a cap plate of its own, outside any unit"
            continue
        }
        if {![dict exists $nets pins $instance,B]} {
            continue
        }
        set names {}
        foreach id [dict get $nets pins $instance,B] {
            if {[dict exists $nets names $id]} {
                lappend names {*}[dict get $nets names $id]
            }
        }
        set groups_found [lsort -unique [lmap name $names {
            expr {[regexp {^(.+)_R\d+$} $name -> group] ? $group : [continue]}
        }]]
        if {[llength $groups_found] != 1} {
            lappend problems "unit $instance reaches [expr {$names eq {} ? {no pin} : "the pins [join $names {, }]"}], not one pin GROUP_R<row>"
            continue
        }
        dict lappend groups [lindex $groups_found 0] [dict create instance $instance gates $rects]
    }
    if {$problems ne {}} {
        return $problems
    }
    if {[dict size $groups] < 2} {
        return [list "the array holds [dict size $groups] group[expr {[dict size $groups] == 1 ? {} : {s}}] of units, and a matched array needs two or more"]
    }
    set step [stenmag::rule grid db]
    set tolerance [checks::length $top $step]
    lassign [gate_centroid [concat {*}[dict values $groups]]] cx cy
    foreach group [lsort [dict keys $groups]] {
        set members [dict get $groups $group]
        lassign [gate_centroid $members] x y
        set dx [expr {$x - $cx}]
        set dy [expr {$y - $cy}]
        if {abs($dx) > $tolerance - 1e-6 || abs($dy) > $tolerance - 1e-6} {
            set count [llength $members]
            lappend problems "group $group centroid is [checks::um $top $dx] um in x and [checks::um $top $dy] um in y\
                off the centroid of all units ($count unit[expr {$count == 1 ? {} : {s}}], each offset must stay below [format %.3f $step] um)"
        }
    }
    return $problems
}

# Centroid of the units' gate rectangles, each weighed by its area
proc gate_centroid {units} {
    set area 0.0
    set sx 0.0
    set sy 0.0
    foreach unit $units {
        foreach rect [dict get $unit gates] {
            lassign $rect x1 y1 x2 y2
            set a [expr {double($x2 - $x1) * ($y2 - $y1)}]
            set area [expr {$area + $a}]
            set sx [expr {$sx + $a * ($x1 + $x2) / 2.0}]
            set sy [expr {$sy + $a * ($y1 + $y2) / 2.0}]
        }
    }
    return [list [expr {$sx / $area}] [expr {$sy / $area}]]
}

checks::main centroid judge $argv
