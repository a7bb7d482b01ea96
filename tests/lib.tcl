set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
namespace eval stenmag {}
foreach part {grid table leaf place ring route band build primitives block mimarray export} {
    source [file join $root lib stenmag $part.tcl]
}

proc report {name ok {why {}}} {
    if {$ok} {
        puts "pass $name"
    } else {
        puts "fail $name: $why"
    }
}

# The script must raise an error whose text matches the pattern
proc refuses {name pattern script} {
    if {[catch {uplevel 1 $script} message]} {
        report $name [string match $pattern $message] "error '$message' does not match '$pattern'"
    } else {
        report $name 0 "no error, result '$message'"
    }
}

# The script must run and return the expected value
proc gives {name expected script} {
    if {[catch {uplevel 1 $script} result]} {
        report $name 0 "error '$result'"
    } else {
        report $name [expr {$result eq $expected}] "gave '$result', expected '$expected'"
    }
}

proc read_text {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc read_dict {path} {
    return [dict create {*}[read_text $path]]
}
