source [file join [file dirname [info script]] lib.tcl]
source [file join $root scripts comparator_stats.tcl]
set here [file join $cases strongarm]
set runs [file join $here runs]

# READING
gives strongarm/offset_samples {2.5 -1.0 4.0 -3.5} {comparator_stats::samples [file join $runs offset] tt offset_mv 4}
gives strongarm/offset_m3_samples {-2.0 3.0 1.0 0.0} {comparator_stats::samples [file join $runs offset] tt offset_m3_mv 4}
gives strongarm/delay_samples {1.418 1.421 1.415 1.420} {comparator_stats::samples [file join $runs strongarm] tt delay_ns 4}
refuses strongarm/seed_missing "comparator_stats: cannot read *tt_sample_5*run.log" {
    comparator_stats::samples [file join $runs offset] tt offset_mv 5
}
refuses strongarm/corner_missing "comparator_stats: cannot read *ss_cold_sample_1*run.log" {
    comparator_stats::samples [file join $runs offset] ss_cold offset_mv 4
}
refuses strongarm/garbled "comparator_stats: *garbled*gives offset_mv '1.2.3', not a finite number" {
    comparator_stats::samples [file join $here broken garbled] tt offset_mv 1
}
refuses strongarm/nan "comparator_stats: *nan*gives offset_mv 'nan', not a finite number" {
    comparator_stats::samples [file join $here broken nan] tt offset_mv 1
}
refuses strongarm/printed_twice "comparator_stats: *twice*prints offset_mv 2 times" {
    comparator_stats::samples [file join $here broken twice] tt offset_mv 1
}
refuses strongarm/void_decision "comparator_stats: *void*prints no delay_ns" {
    comparator_stats::samples [file join $here broken void] tt delay_ns 1
}

# STATISTICS
proc summarised {key bench name} {
    global runs
    dict get [comparator_stats::summary [comparator_stats::samples [file join $runs $bench] tt $name 4]] $key
}
gives strongarm/mean 0.5 {summarised mean offset offset_mv}
gives strongarm/sigma 3.391165 {format %.6f [summarised sigma offset offset_mv]}
gives strongarm/sigma_m3 2.081666 {format %.6f [summarised sigma offset offset_m3_mv]}
gives strongarm/delay_mean 1.41850 {format %.5f [summarised mean strongarm delay_ns]}

# The greatest comes before the least at m = 2 and after it at m = 3.
gives strongarm/least_after_greatest -3.5 {summarised least offset offset_mv}
gives strongarm/greatest_before_least 4.0 {summarised greatest offset offset_mv}
gives strongarm/least_before_greatest -2.0 {summarised least offset offset_m3_mv}
gives strongarm/greatest_after_least 3.0 {summarised greatest offset offset_m3_mv}
refuses strongarm/one_value "comparator_stats: a sigma needs 2 values or more, not 1" {comparator_stats::summary {1.5}}

# SIGMA AGREEMENT
# For 30 of 60 nested samples the bound on the ratio lies at 0.755 and 1.324.
gives strongarm/sigma_equal 1 {comparator_stats::sigma_agrees 3.15 30 3.15 60}
gives strongarm/sigma_just_inside_above 1 {comparator_stats::sigma_agrees 1.32 30 1.0 60}
gives strongarm/sigma_just_past_above 0 {comparator_stats::sigma_agrees 1.33 30 1.0 60}
gives strongarm/sigma_just_inside_below 1 {comparator_stats::sigma_agrees 0.76 30 1.0 60}
gives strongarm/sigma_just_past_below 0 {comparator_stats::sigma_agrees 0.75 30 1.0 60}
gives strongarm/sigma_double 0 {comparator_stats::sigma_agrees 6.3 30 3.15 60}
gives strongarm/sigma_half 0 {comparator_stats::sigma_agrees 3.15 30 6.3 60}
refuses strongarm/sigma_not_nested "comparator_stats: cannot compare a sigma of 60 samples with one of 60" {
    comparator_stats::sigma_agrees 3.15 60 3.15 60
}
refuses strongarm/sigma_zero "comparator_stats: a sigma of 0 against 3.15 shows no mismatch" {
    comparator_stats::sigma_agrees 0 30 3.15 60
}

# DOCUMENT
gives strongarm/table_row "| offset at m = 2 (mV) | tt | 0.50 | 3.39 | -3.50 | 4.00 |" {
    set row [dict merge [comparator_stats::summary {2.5 -1.0 4.0 -3.5}] {label {offset at m = 2} unit mV decimals 2 corner tt}]
    lindex [split [comparator_stats::table [list $row]] \n] 2
}
set begin $comparator_stats::begin
set end $comparator_stats::end
gives strongarm/replace_marked "# Note\n\nText before the marks.\n\n$begin\nA new table.\n$end\n\nText after the marks.\n" {
    comparator_stats::replace_marked [read_text [file join $here marked.md]] "A new table."
}
refuses strongarm/marks_reversed "comparator_stats: the text needs one line * and after it one line *" {
    comparator_stats::replace_marked [read_text [file join $here reversed.md]] "A new table."
}
refuses strongarm/marks_missing "comparator_stats: the text needs one line * and after it one line *" {
    comparator_stats::replace_marked "# Note\n\nNo marks.\n" "A new table."
}

# RECORDED STATISTICS
# Each offset line of doc/strongarm.md gives the sign-off sigma and the sigma of all samples.
set recorded [regexp -all -inline -line {^- (offset at m = \d): ([\d.]+) mV over seeds 1 to (\d+) against ([\d.]+) mV over all (\d+),} \
    [read_text [file join $root doc strongarm.md]]]
report strongarm/recorded_lines [expr {[llength $recorded] == 12}] "doc/strongarm.md holds [expr {[llength $recorded] / 6}] offset sigma lines, not 2"
foreach {line label part count_part all count_all} $recorded {
    gives strongarm/recorded_sigma_m[string index $label end] 1 {comparator_stats::sigma_agrees $part $count_part $all $count_all}
}

# VOID DECISION
# The deck at tt on the schematic, as signoff would run it, with the priming evaluations left in and
# left out. ngspice keeps the last value of a parameter, so prime is set after the deck's own.
proc deck_figures {name prime} {
    global root env
    set work [file join $root build tests strongarm]
    file mkdir $work
    set fd [open [file join $work .spiceinit] w]
    puts $fd "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fd
    set lines [split [string trimright [read_text [file join $root benches strongarm.sp]]] \n]
    if {[lindex $lines end] ne ".end" || [lsearch -regexp $lines {^\.param prime=}] < 0} {
        error "benches/strongarm.sp no longer ends in .end with a parameter prime"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set deck [file join $work $name.sp]
    set fd [open $deck w]
    puts $fd [join [list "* strongarm with prime = $prime" \
        ".lib [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice] tt" \
        ".temp 27" ".param vdd=1.8" ".include [file join $root blocks column16 strongarm.spice]" \
        {*}[lrange $lines 1 end-1] ".param prime=$prime" ".end"] \n]
    close $fd
    set env(SPICE_USERINIT_DIR) $work
    set env(OMP_NUM_THREADS) 1
    catch {exec ngspice -b $deck 2>@1} output
    set fd [open [file join $work $name.log] w]
    puts $fd $output
    close $fd
    set figures [dict create troubles {}]
    foreach line [split $output \n] {
        if {[regexp -nocase {error|failed} $line]} {
            dict lappend figures troubles [string trim $line]
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}
set delays {delay_ns delay_idle_us_ns delay_idle_ms_ns idle_ratio_pct}
set levels {out_primed_pct out_idle_us_pct out_idle_ms_pct}

set primed [deck_figures primed 1]
report strongarm/primed_clean [expr {[dict get $primed troubles] eq {}}] "ngspice said '[lindex [dict get $primed troubles] 0]'"
foreach name $delays {
    report strongarm/primed_$name [dict exists $primed $name] "the primed deck prints no $name, see build/tests/strongarm/primed.log"
}
foreach name $levels {
    report strongarm/primed_$name [expr {[dict exists $primed $name] && abs([dict get $primed $name]) < 10}] \
        "OUT is not within 10 % of VSS before a primed edge: [expr {[dict exists $primed $name] ? [dict get $primed $name] : {none}}]"
}

set unprimed [deck_figures unprimed 0]
report strongarm/unprimed_ran [dict exists $unprimed energy_fj] "the deck without priming stopped early, see build/tests/strongarm/unprimed.log"

# A void decision must not reach ngspice as a failed measure, which signoff takes for a broken run.
report strongarm/unprimed_clean [expr {[dict get $unprimed troubles] eq {}}] "ngspice said '[lindex [dict get $unprimed troubles] 0]'"
foreach name $delays {
    report strongarm/unprimed_$name [expr {![dict exists $unprimed $name]}] "the deck without priming prints $name"
}
foreach name $levels {
    report strongarm/unprimed_$name [expr {[dict exists $unprimed $name] && abs([dict get $unprimed $name]) > 10}] \
        "OUT is within 10 % of VSS before an unprimed edge: [expr {[dict exists $unprimed $name] ? [dict get $unprimed $name] : {none}}]"
}
puts done
