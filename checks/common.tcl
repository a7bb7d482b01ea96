namespace eval stenmag {}
namespace eval checks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cells [dict create]
    variable magic_type [dict create li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 \
                             mcon viali via1 via1 via2 via2 via3 via3]
}
source [file join $checks::root lib stenmag grid.tcl]
source [file join $checks::root lib stenmag leaf.tcl]

# RUNNING
# Any error while reading or judging a cell, a crash included, is reported as such and fails the run.
proc checks::main {check judge paths} {
    if {[llength $paths] == 0} {
        puts "$check: no cell given (usage: tclsh checks/$check.tcl CELL.mag ...)"
        exit 2
    }
    set status 0
    foreach path $paths {
        set name [file rootname [file tail $path]]
        if {[catch {
            set top [load $path]
            hierarchy $top
            $judge $top
        } problems]} {
            puts "$check: $name: cannot judge: $problems"
            set status 1
        } elseif {[llength $problems]} {
            foreach problem $problems {
                puts "$check: $name: $problem"
            }
            set status 1
        } else {
            puts "$check: $name clean"
        }
    }
    exit $status
}

proc checks::rules {} {
    stenmag::rule grid x
    return $stenmag::rules
}

# READING
proc checks::load {path} {
    variable cells
    set path [file normalize $path]
    if {[dict exists $cells $path]} {
        return [dict get $cells $path]
    }
    set cell [stenmag::mag_read $path]
    dict set cell name [file rootname [file tail $path]]

    # Port records tell which labels are ports, and mag_read does not keep them.
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set ports {}
    set label -1
    foreach line $lines {
        switch -- [lindex [regexp -all -inline {\S+} $line] 0] {
            rlabel - flabel {
                incr label
            }
            port {
                if {$label < 0} {
                    error "$path: a port record before any label"
                }
                lappend ports $label
            }
        }
    }
    lassign [dict get $cell scale] a b
    dict set cell magscale [dict get $cell scale]
    dict set cell nm [expr {10.0 * $a / $b}]
    dict set cell ports $ports

    # FIELDS MAG_READ DOES NOT TEST
    dict for {instance use} [dict get $cell uses] {
        if {![dict exists $use transform]} {
            error "$path: instance $instance has no transform"
        }
    }
    set properties [dict get $cell properties]
    if {[dict exists $properties FIXED_BBOX]} {
        set bbox [dict get $properties FIXED_BBOX]
        lassign $bbox x1 y1 x2 y2
        if {![integers $bbox 4] || $x2 <= $x1 || $y2 <= $y1} {
            error "$path: unreadable FIXED_BBOX '$bbox'"
        }
    }
    dict set cells $path $cell
    return $cell
}

proc checks::integers {values count} {
    if {[llength $values] != $count} {
        return 0
    }
    foreach value $values {
        if {![string is integer -strict $value]} {
            return 0
        }
    }
    return 1
}

# SUBCELLS
proc checks::subcell {parent name} {
    variable root
    set folders [list [file dirname [dict get $parent path]] [file join $root tech $stenmag::kit leaf]]
    foreach folder $folders {
        set path [file join $folder $name.mag]
        if {[file exists $path]} {
            set cell [load $path]
            if {[dict get $cell magscale] ne [dict get $parent magscale]} {
                error "subcell $name has magscale [dict get $cell magscale], [dict get $parent name] has [dict get $parent magscale]"
            }
            return $cell
        }
    }
    if {[lindex $folders 0] eq [lindex $folders 1]} {
        set folders [lrange $folders 0 0]
    }
    error "no file for subcell $name in [join $folders { or }]"
}

# Every cell under top, top first, each once
proc checks::hierarchy {top} {
    set found [list $top]
    set seen [list [dict get $top path]]
    for {set i 0} {$i < [llength $found]} {incr i} {
        foreach use [dict values [dict get [lindex $found $i] uses]] {
            set cell [subcell [lindex $found $i] [dict get $use cell]]
            if {[dict get $cell path] ni $seen} {
                lappend seen [dict get $cell path]
                lappend found $cell
            }
        }
    }
    return $found
}

# GEOMETRY
# A transform a b c d e f maps x y to a x + b y + c, d x + e y + f.
proc checks::place {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# The subcell's FIXED_BBOX in the parent's coordinates
proc checks::outline {parent use} {
    set cell [subcell $parent [dict get $use cell]]
    set properties [dict get $cell properties]
    if {![dict exists $properties FIXED_BBOX]} {
        error "subcell [dict get $cell name] has no FIXED_BBOX"
    }
    return [place [dict get $use transform] [dict get $properties FIXED_BBOX]]
}

# UNITS
# Lengths in the cell's own units, which are 10 nm x a / b for magscale a b.
proc checks::length {cell um} {
    return [expr {$um * 1000.0 / [dict get $cell nm]}]
}

proc checks::on_step {value step} {
    set n [expr {double($value) / $step}]
    return [expr {abs($n - round($n)) < 1e-6}]
}

proc checks::um {cell args} {
    set text {}
    foreach value $args {
        set um [format %.4f [expr {$value * [dict get $cell nm] / 1000.0}]]
        regsub {(\.\d\d\d)0$} $um {\1} um
        if {$um eq "-0.000"} {
            set um 0.000
        }
        lappend text $um
    }
    return [join $text]
}
