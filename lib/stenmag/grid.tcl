namespace eval stenmag {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit sky130
    variable rules {}
    variable kit_facts {}
    variable magic_names [dict create]
    variable build [file join $root build]
}

# RULES
proc stenmag::load_rules {{kit sky130}} {
    variable root
    variable rules
    set path [file join $root tech $kit rules.tcl]
    if {![file readable $path]} {
        error "stenmag: no rules for kit '$kit' ($path)"
    }
    set rules [apply {{path} {source $path; return $rules}} $path]
    set stenmag::kit $kit
    return $rules
}

proc stenmag::rule {args} {
    variable rules
    if {$rules eq {}} {
        load_rules
    }
    if {![dict exists $rules {*}$args]} {
        error "stenmag: the rules dict has no [join $args .]"
    }
    return [dict get $rules {*}$args]
}

# KIT FACTS
proc stenmag::kit {args} {
    variable root
    variable kit
    variable kit_facts
    if {$kit_facts eq {}} {
        set path [file join $root tech $kit kit.tcl]
        if {![file readable $path]} {
            error "stenmag: no kit facts for kit '$kit' ($path)"
        }
        set kit_facts [apply {{path} {source $path; return $kit}} $path]
    }
    if {![dict exists $kit_facts {*}$args]} {
        error "stenmag: the kit facts have no [join $args .]"
    }
    return [dict get $kit_facts {*}$args]
}

# Every name that Magic reads as a layer of the technology, mapped to the name it writes
proc stenmag::magic_names {tech} {
    variable magic_names
    if {[dict exists $magic_names $tech]} {
        return [dict get $magic_names $tech]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "stenmag: PDK_ROOT is not set, so the Magic layer names of $tech cannot be read"
    }
    set path [file join $::env(PDK_ROOT) $tech libs.tech magic $tech.tech]
    if {![file readable $path]} {
        error "stenmag: no Magic technology file for '$tech' ($path)"
    }
    set fd [open $path]
    set lines [split [read $fd] \n]
    close $fd
    set names [dict create]
    set section {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        if {$section eq {}} {
            set section [lindex $line 0]
        } elseif {$line eq "end"} {
            set section {}
        } elseif {$section eq "types"} {
            set aliases [split [lindex [regexp -all -inline {\S+} $line] 1] ,]
            foreach alias $aliases {
                dict set names $alias [lindex $aliases 0]
            }
        }
    }
    if {[dict size $names] == 0} {
        error "stenmag: $path has no types section"
    }
    dict set magic_names $tech $names
    return $names
}

# UNITS
# Layout coordinates are integers in Magic's internal unit, 5 nm with magscale 1 2.

proc stenmag::db {um {what "stenmag: value"}} {
    set step [rule grid db]
    set n [expr {$um / $step}]
    set whole [expr {round($n)}]
    if {abs($n - $whole) > 1e-6} {
        error "$what $um um is not on the [format %g [expr {$step * 1000}]] nm grid"
    }
    return $whole
}

proc stenmag::um {db} {
    return [format %.3f [expr {$db * [rule grid db]}]]
}

proc stenmag::pitch {axis} {
    return [db [rule grid $axis]]
}

proc stenmag::track_pitch {layer} {
    return [db [rule $layer pitch]]
}

# Next multiple of step at or above value, in db units
proc stenmag::ceil_to {value step} {
    return [expr {(($value + $step - 1) / $step) * $step}]
}

proc stenmag::on_step {value step} {
    return [expr {$value % $step == 0}]
}
