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

