source [file join [file dirname [info script]] common.tcl]

proc leaf_kind {name} {
    foreach {pattern kind} {unit* device switch* device dummy* dummy tap* tap ring_* ring} {
        if {[string match $pattern $name]} {
            return $kind
        }
    }
    return {}
}

# Rows are keyed by the lower y of each leaf's placed FIXED_BBOX, which is its origin y when unrotated.
proc judge {top} {
    set rows [dict create]
    set problems {}
    dict for {instance use} [dict get $top uses] {
        set leaf [dict get $use cell]
        set kind [leaf_kind $leaf]
        if {$kind eq "ring"} {
            continue
        }
        if {$kind eq {}} {
            lappend problems "instance $instance is a $leaf, not a unit, switch, dummy, tap or ring leaf"
            continue
        }
        lassign [checks::outline $top $instance] x y
        dict lappend rows $y [list $x $kind $instance $leaf]
    }
    if {[dict size $rows] == 0 && $problems eq {}} {
        return [list "holds no leaf instances"]
    }

    # ROW ENDS
    foreach y [lsort -real [dict keys $rows]] {
        set row [lsort -real -index 0 [dict get $rows $y]]
        set inner [lsearch -all -inline -not -exact -index 1 $row tap]
        if {[lsearch -exact -index 1 $inner device] < 0} {
            continue
        }
        foreach end {left right} item [list [lindex $inner 0] [lindex $inner end]] {
            lassign $item x kind instance leaf
            if {$kind ne "dummy"} {
                lappend problems "row at y [checks::um $top $y] um: the $end end is $instance ($leaf) at x [checks::um $top $x] um, not a dummy"
            }
        }
    }
    return $problems
}

checks::main dummies judge $argv
