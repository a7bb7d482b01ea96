source [file join [file dirname [info script]] lib.tcl]

set groups [dict create locali li viali {li m1} metal1 m1 via1 {m1 m2} metal2 m2]

proc touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}]
}

# Net of the pin label, as {layer rect} items, by flooding over touching shapes that share a plane
proc net_of {cell name} {
    global groups
    set shapes {}
    dict for {layer rects} [dict get $cell layers] {
        if {[dict exists $groups $layer]} {
            foreach rect $rects {
                lappend shapes [list $layer $rect]
            }
        }
    }
    set label [lsearch -inline -index 5 [dict get $cell labels] $name]
    if {$label eq {}} {
        error "no label $name"
    }
    lassign $label layer x1 y1 x2 y2
    set front {}
    set rest {}
    foreach shape $shapes {
        if {[lindex $shape 0] eq $layer && [touching [lindex $shape 1] [list $x1 $y1 $x2 $y2]]} {
            lappend front $shape
        } else {
            lappend rest $shape
        }
    }
    set net $front
    while {[llength $front]} {
        set next {}
        set left {}
        foreach shape $rest {
            set joined 0
            foreach seen $front {
                set planes [dict get $groups [lindex $seen 0]]
                set shared 0
                foreach plane [dict get $groups [lindex $shape 0]] {
                    if {$plane in $planes} {
                        set shared 1
                    }
                }
                if {$shared && [touching [lindex $shape 1] [lindex $seen 1]]} {
                    set joined 1
                    break
                }
            }
            if {$joined} {
                lappend next $shape
            } else {
                lappend left $shape
            }
        }
        lappend net {*}$next
        set front $next
        set rest $left
    }
    return $net
}

proc tally {net} {
    set sums [dict create locali 0 viali 0 metal1 0 via1 0 metal2 0]
    set counts [dict create viali 0 via1 0]
    foreach shape $net {
        lassign $shape layer rect
        lassign $rect x1 y1 x2 y2
        dict incr sums $layer [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {[dict exists $counts $layer]} {
            dict incr counts $layer
        }
    }
    return [list area $sums vias $counts]
}

foreach {cellname pairs} {diffpair {DA DB GA GB} diffpair_w1 {DA DB GA GB} crosspair_n {A B} crosspair_p {A B}} {
    set path [file join $root build mag $cellname.mag]
    if {[catch {stenmag::mag_read $path} cell]} {
        report match/${cellname}_built 0 $cell
        continue
    }
    foreach {a b} $pairs {
        if {[catch {list [tally [net_of $cell $a]] [tally [net_of $cell $b]]} both]} {
            report match/$cellname/$a$b 0 $both
            continue
        }
        lassign $both first second
        report match/$cellname/$a$b [expr {$first eq $second}] "$a $first, $b $second"
        report match/$cellname/${a}_routed [expr {[dict get $first vias viali] > 0 && [dict get $first vias via1] > 0}] "$a has no vias: $first"
    }
}
puts done
