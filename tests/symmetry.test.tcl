source [file join [file dirname [info script]] lib.tcl]
set here [file join $cases symmetry]

# Runs scripts/symmetry.py on a stand-in extraction and returns the lines asked, or the script's error.
proc symmetry {case names} {
    global root here
    set status [catch {exec python3 [file join $root scripts symmetry.py] [file join $here $case.spice]} output]
    if {$status} {
        error [lindex [lsearch -inline -all -glob [split $output \n] symmetry:*] 0]
    }
    set found {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "symmetry on $case prints no $name"
        }
        lappend found "$name = $value"
    }
    return [join $found \n]
}

# BALANCE
# Each stand-in net carries its capacitance to a supply and its couplings, INP 0.5 fF to XN and 1 fF
# to P. A capacitor between two pieces of P adds nothing.
gives symmetry/balanced "p_ff = 9.0000\nsymmetry_ratio = 0.0000" {symmetry balanced {p_ff symmetry_ratio}}

# The total of INP is 11.5 fF, so INN may be 0.2347 fF larger, 2 % of its own total.
gives symmetry/total_just_inside "inp_inn_ratio = 0.9804" {symmetry total_just_inside inp_inn_ratio}
gives symmetry/inn_just_past "inp_inn_ratio = 1.0221" {symmetry inn_just_past inp_inn_ratio}
gives symmetry/inp_just_past "inp_inn_ratio = 1.0221" {symmetry inp_just_past inp_inn_ratio}

# A coupling of 0.5 fF against 0.69 fF or 0.71 fF is judged against the 0.2 fF floor.
gives symmetry/coupling_just_inside "inp_xn_inn_xp_ratio = 0.9500" {symmetry coupling_just_inside inp_xn_inn_xp_ratio}
gives symmetry/coupling_just_past "inp_xn_inn_xp_ratio = 1.0500" {symmetry coupling_just_past inp_xn_inn_xp_ratio}
gives symmetry/coupling_other_way "inp_xn_inn_xp_ratio = 1.0500" {symmetry coupling_other_way inp_xn_inn_xp_ratio}

# WORST PAIR
# P and Q 0.27 fF apart and XN and XP 0.1 fF, then 0.1 fF and 0.4 fF. XN carries 12.5 fF, so XP's
# 12.9 fF are judged against 2 % of 12.9 fF, 0.258 fF.
gives symmetry/two_pairs_pq_worse "p_q_ratio = 1.3500\nxn_xp_ratio = 0.3968\nsymmetry_ratio = 1.3500" {
    symmetry two_pairs_pq_worse {p_q_ratio xn_xp_ratio symmetry_ratio}
}
gives symmetry/two_pairs_xnxp_worse "p_q_ratio = 0.5000\nxn_xp_ratio = 1.5504\nsymmetry_ratio = 1.5504" {
    symmetry two_pairs_xnxp_worse {p_q_ratio xn_xp_ratio symmetry_ratio}
}

# REFUSED
refuses symmetry/missing_net "symmetry: *has no capacitance on net XP" {symmetry xp_missing symmetry_ratio}
refuses symmetry/garbled "symmetry: *line 6 is not a capacitor*" {symmetry garbled symmetry_ratio}
refuses symmetry/negative "symmetry: *negative capacitance*" {symmetry negative symmetry_ratio}
refuses symmetry/no_capacitor "symmetry: *holds no capacitor" {symmetry no_capacitor symmetry_ratio}
refuses symmetry/no_file "symmetry: cannot read *" {symmetry nothing_here symmetry_ratio}

puts done
