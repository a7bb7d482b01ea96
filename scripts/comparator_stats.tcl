namespace eval comparator_stats {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable samples 60
    variable corners {tt ss_cold}
    variable checked_corner tt

    # Seeds 1 to 30 are the samples that the offset rows draw at sign-off.
    variable signoff_samples 30

    # bench, figure, label, unit, decimals
    variable figures {
        {offset offset_mv {offset at m = 2} mV 2}
        {offset offset_m3_mv {offset at m = 3} mV 2}
        {strongarm delay_ns delay ns 3}
    }
    variable begin {<!-- comparator-stats: from here to the closing mark, written by make comparator-stats -->}
    variable end {<!-- comparator-stats end -->}
}

# READING
# The number that a run's log prints as 'name = number', exactly once
proc comparator_stats::figure {log name} {
    if {![file readable $log]} {
        error "comparator_stats: cannot read $log"
    }
    set fd [open $log]
    set text [read $fd]
    close $fd
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S*)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "comparator_stats: $log prints no $name"
    }
    if {[llength $found] > 1} {
        error "comparator_stats: $log prints $name [llength $found] times"
    }
    set value [lindex $found 0]

    # Tcl takes nan and inf for doubles.
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "comparator_stats: $log gives $name '$value', not a finite number"
    }
    return $value
}

# One value for each seed from 1 to count, from signoff's run folders CORNER_sample_SEED
proc comparator_stats::samples {folder corner name count} {
    set values {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend values [figure [file join $folder ${corner}_sample_$seed run.log] $name]
    }
    return $values
}

# STATISTICS
proc comparator_stats::summary {values} {
    set count [llength $values]
    if {$count < 2} {
        error "comparator_stats: a sigma needs 2 values or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        if {$value < $least} {
            set least $value
        }
        if {$value > $greatest} {
            set greatest $value
        }
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] least $least greatest $greatest]
}

# Whether the sigma of the first part of the samples agrees with the sigma of all of them, within three
# standard errors of the logarithm. The part shares its draws with the whole, so the spread of the
# ratio is sqrt(1/(2 (n - 1)) - 1/(2 (N - 1))), which for 30 of 60 allows 0.755 to 1.324.
proc comparator_stats::sigma_agrees {sigma_part count_part sigma_all count_all} {
    if {$count_part < 2 || $count_all <= $count_part} {
        error "comparator_stats: cannot compare a sigma of $count_part samples with one of $count_all"
    }
    if {$sigma_part <= 0 || $sigma_all <= 0} {
        error "comparator_stats: a sigma of $sigma_part against $sigma_all shows no mismatch"
    }
    set spread [expr {sqrt(0.5 / ($count_part - 1) - 0.5 / ($count_all - 1))}]
    return [expr {abs(log(double($sigma_part) / $sigma_all)) <= 3 * $spread}]
}

# DOCUMENT
# rows: dicts with label, unit, decimals, corner and the keys of a summary
proc comparator_stats::table {rows} {
    set lines [list "| figure | corner | mean | sigma | least | greatest |" "|---|---|---|---|---|---|"]
    foreach row $rows {
        set format %.[dict get $row decimals]f
        set cells [list "[dict get $row label] ([dict get $row unit])" [dict get $row corner]]
        foreach key {mean sigma least greatest} {
            lappend cells [format $format [dict get $row $key]]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# The text with the lines between the two marks replaced by body
proc comparator_stats::replace_marked {text body} {
    variable begin
    variable end
    set lines [split $text \n]
    set first [lsearch -all -exact $lines $begin]
    set last [lsearch -all -exact $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1 || $last < $first} {
        error "comparator_stats: the text needs one line '$begin' and after it one line '$end'"
    }
    return [join [concat [lrange $lines 0 $first] [list $body] [lrange $lines $last end]] \n]
}

proc comparator_stats::write_marked {path body} {
    if {![file readable $path]} {
        error "comparator_stats: cannot read $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set text [replace_marked $text $body]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
}

# RUN
proc comparator_stats::main {arguments} {
    variable root
    variable samples
    variable corners
    variable checked_corner
    variable signoff_samples
    variable figures
    if {$arguments ni {{} --schematic}} {
        error "comparator_stats: the only option is --schematic"
    }
    cd $root
    set out build/comparator_stats
    set started [clock seconds]

    # SIMULATION
    # signoff sim exits 1 when a row of the bench misses its limit at these corners, which says nothing
    # of the samples, so its last line is read in place of its exit code.
    set netlists {}
    foreach bench {offset strongarm} {
        set command [list signoff sim signoff/column16.toml $bench {*}$arguments --corner [join $corners ,] \
            --samples $samples -j 4 --out $out/$bench]
        puts "running $command"
        catch {exec {*}$command 2>@1} output
        set said [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        set last [lindex $said end]
        if {![regexp {^Not a sign-off\. ([^;]+);} $last -> netlist]} {
            error "comparator_stats: signoff sim $bench ended '$last'"
        }
        lappend netlists $netlist
    }

    # STATISTICS
    set rows {}
    set checks {}
    set agreed 1
    foreach entry $figures {
        lassign $entry bench name label unit decimals
        foreach corner $corners {
            set values [samples [file join $out $bench spec $bench] $corner $name $samples]
            lappend rows [dict merge [summary $values] [dict create label $label unit $unit decimals $decimals corner $corner]]
            if {$corner ne $checked_corner || $bench ne "offset"} {
                continue
            }
            set all [dict get [summary $values] sigma]
            set part [dict get [summary [lrange $values 0 $signoff_samples-1]] sigma]
            set ok [sigma_agrees $part $signoff_samples $all $samples]
            set agreed [expr {$agreed && $ok}]
            lappend checks [format "- %s: %.2f %s over seeds 1 to %d against %.2f %s over all %d, %s." $label $part $unit \
                $signoff_samples $all $unit $samples [expr {$ok ? "within the sampling spread" : "outside the sampling spread"}]]
        }
    }

    # DOCUMENT
    set minutes [expr {([clock seconds] - $started + 30) / 60}]
    set command "make comparator-stats"
    if {$arguments ne {}} {
        set command "tclsh scripts/comparator_stats.tcl $arguments"
    }
    set netlist [expr {[string match Schematic* [lindex $netlists 0]] ? "schematic" : "extracted netlist"}]
    set body [join [list \
        "Seeds 1 to $samples at [join $corners { and }], on the $netlist," \
        "from `$command` ($minutes min with 4 runs at a time)." \
        "" [table $rows] "" \
        "The sign-off draws seeds 1 to $signoff_samples, so its sigma at $checked_corner comes from the same runs." \
        "" {*}$checks] \n]
    write_marked doc/strongarm.md $body
    puts $body
    if {!$agreed} {
        error "comparator_stats: a sign-off sigma lies outside the sampling spread of the $samples-sample one"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comparator_stats::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
