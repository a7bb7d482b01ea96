source [file join [file dirname [info script]] lib.tcl]

# Every planted fault must still apply to the tree, or its sign-off entry would fail for want of a patch.
foreach patch [lsort [glob -directory [file join $root tests faults] *.patch]] {
    set name [file rootname [file tail $patch]]
    set fd [open $patch]
    set first [gets $fd]
    close $fd
    report faults/${name}_says_so [string match "deliberate test bug*" $first] "first line '$first'"
    if {[catch {exec git -C $root apply --check $patch 2>@1} problem]} {
        report faults/${name}_applies 0 $problem
    } else {
        report faults/${name}_applies 1
    }
}
puts done
