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

# Runs a bench deck on a stand-in cell at VDD = 1 V and returns the figures asked, each in its format.
# The stand-in is tests/cases/CASE.spice, and the run's folder build/tests/benches/CASE.
proc bench {deck case figures} {
    global root cases
    set folder [file join $root build tests benches $case]
    file delete -force $folder
    file mkdir $folder
    set body [lrange [split [read_text [file join $root benches $deck.sp]] \n] 1 end]
    set fd [open [file join $folder deck.sp] w]
    puts $fd "$deck on [file tail $case]\n.param vdd=1\n.include [file join $cases $case.spice]\n[join $body \n]"
    close $fd

    # ngspice writes the deck's curves into the folder it runs in.
    set log [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    set fd [open [file join $folder run.log] w]
    puts $fd $log
    close $fd
    set found {}
    foreach {name format} $figures {
        if {[regexp -all -line "^$name = " $log] != 1} {
            error "$deck on $case does not print $name once"
        }
        regexp -line "^$name = (\\S+)\$" $log -> value
        lappend found "$name = [format $format $value]"
    }
    return [join $found \n]
}
