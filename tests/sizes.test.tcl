source [file join [file dirname [info script]] lib.tcl]

# Sizes 5 nm apart once shared a leaf name, so a later leaf replaced or stood in for an earlier one.
set sizes {base {0.42 0.15} wider {0.425 0.15} longer {0.42 0.155}}
set out [file join $root build tests sizes]
file delete -force $out
set magic [list magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]

# SOURCES
proc write {path text} {
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

proc sources {folder cellname w l} {
    file mkdir $folder
    write [file join $folder $cellname.params.tcl] \
        "dict create device nfet_01v8 w $w l $l units 2 fingers 2 pattern ABBA dummies 1 ring p\n"
    set lines [list ".subckt $cellname A B S VSS"]
    foreach {device drain gate} {A A B B B A} {
        for {set i 1} {$i <= 4} {incr i} {
            lappend lines "X$device$i $drain $gate S VSS sky130_fd_pr__nfet_01v8 w=$w l=$l"
        }
    }
    lappend lines .ends
    write [file join $folder $cellname.spice] "[join $lines \n]\n"
}

proc run_magic {folder step cells} {
    global magic root env
    set env(STENMAG_SIZES) $folder
    set env(STENMAG_STEP) $step
    set env(STENMAG_CELLS) $cells
    set here [pwd]
    cd $root
    set failed [catch {exec {*}$magic [file join $root tests cases sizes build.tcl] > [file join $folder $step.log] 2>@1}]
    cd $here
    return [expr {!$failed}]
}

proc extracted {folder cellname} {
    set path [file join $folder spice $cellname.spice]
    if {![file exists $path]} {
        return "no extracted netlist"
    }
    set text [read_text $path]
    return [lsort -unique [regexp -all -inline {w=\S+ l=\S+} $text]]
}

# ONE SESSION
set session [file join $out session]
dict for {name size} $sizes {
    sources $session session_$name {*}$size
}
report sizes/session_built [run_magic $session build {session_base session_wider session_longer}] "see $session/build.log"

# TWO BUILDS, THEN THE FIRST CELL RELOADED FROM ITS SAVED LAYOUT
set builds [file join $out builds]
dict for {name size} $sizes {
    sources $builds builds_$name {*}$size
}
report sizes/first_build [run_magic $builds build builds_base] "see $builds/build.log"
file rename [file join $builds build.log] [file join $builds first.log]
report sizes/second_build [run_magic $builds build {builds_wider builds_longer}] "see $builds/build.log"
report sizes/reloaded [run_magic $builds reload builds_base] "see $builds/reload.log"

# EACH CELL EXTRACTS ITS OWN SIZE
dict for {name size} $sizes {
    lassign $size w l
    gives sizes/session_${name}_extracted [list [format "w=%g l=%g" $w $l]] {extracted $session session_$name}
    gives sizes/builds_${name}_extracted [list [format "w=%g l=%g" $w $l]] {extracted $builds builds_$name}
}

# EACH CELL PASSES LVS
set log [file join $out signoff.log]
set here [pwd]
cd $root
catch {exec signoff run tests/cases/sizes/sizes.toml --only lvs -v > $log 2>@1}
cd $here
set text [read_text $log]
foreach cellname {session_base session_wider session_longer builds_base builds_wider builds_longer} {
    report sizes/${cellname}_lvs [regexp -line "^\\s+pass $cellname\\M" $text] "see $log"
}
report sizes/lvs_all [regexp -line {^PASS\s+lvs\s+6 of 6 items passed} $text] "see $log"
puts done
