namespace eval stenmag {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit sky130
    variable rules {}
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
