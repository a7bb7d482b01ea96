source [file join [file dirname [info script]] lib.tcl]

set base [source [file join $root primitives diffpair diffpair.params.tcl]]
proc with {args} {
    return [dict merge $::base [dict create {*}$args]]
}

# REFERENCE
gives params/reference {4 4} {dict get [stenmag::check_params diffpair d $base] units}
gives params/units_list {1 4} {dict get [stenmag::check_params diffpair d [with units {1 4}]] units}

# WRONG KEYS
refuses params/unknown_key "diffpair d: unknown key 'colour'*" {stenmag::check_params diffpair d [with colour red]}
refuses params/missing_key "diffpair d: missing key 'ring'" {stenmag::check_params diffpair d [dict remove $base ring]}
refuses params/empty "diffpair d: missing key 'device'" {stenmag::check_params diffpair d {}}
refuses params/not_a_dict "diffpair d: params is not a dict" {stenmag::check_params diffpair d {device}}
refuses params/no_primitive "mirrorx d: no such primitive" {stenmag::check_params mirrorx d $base}

# WRONG VALUES
refuses params/ring_upper "diffpair d: ring 'P' is not one of none, p, n" {stenmag::check_params diffpair d [with ring P]}
refuses params/pattern_lower "diffpair d: pattern 'abba' is not one of ABAB, ABBA, cc" {stenmag::check_params diffpair d [with pattern abba]}
refuses params/device_short "diffpair d: device 'nfet' is not one of nfet_01v8, pfet_01v8" {stenmag::check_params diffpair d [with device nfet]}
refuses params/w_word "diffpair d: w 'wide' is not a size*" {stenmag::check_params diffpair d [with w wide]}
refuses params/w_negative "diffpair d: w '-0.5' is not a size*" {stenmag::check_params diffpair d [with w -0.5]}
refuses params/l_off_grid "diffpair d: l 0.502 um is not on the 5 nm grid" {stenmag::check_params diffpair d [with l 0.502]}
refuses params/units_zero "diffpair d: units '0' is not a whole number*" {stenmag::check_params diffpair d [with units 0]}
refuses params/units_three "diffpair d: units '4 4 4' needs one count or one for each*" {stenmag::check_params diffpair d [with units {4 4 4}]}
refuses params/units_fraction "diffpair d: units '2.5' is not a whole number*" {stenmag::check_params diffpair d [with units {4 2.5}]}
refuses params/fingers_odd "diffpair d: fingers '3' is not an even number*" {stenmag::check_params diffpair d [with fingers 3]}
refuses params/dummies_zero "diffpair d: dummies '0' is not a whole number*" {stenmag::check_params diffpair d [with dummies 0]}
refuses params/nfet_ring_n "diffpair d: ring n does not tie the body of nfet_01v8" {stenmag::check_params diffpair d [with ring n]}
refuses params/pfet_ring_p "diffpair d: ring p does not tie the body of pfet_01v8" {stenmag::check_params diffpair d [with device pfet_01v8]}

# EACH LIMIT, JUST INSIDE AND JUST PAST
foreach {key inside past} {w 20 20.005 l 8 8.005 units 64 65 fingers 8 10 dummies 4 5} {
    gives params/${key}_at_limit ok {stenmag::check_params diffpair d [with $key $inside]; set ok ok}
    refuses params/${key}_past_limit "diffpair d: $key*" {stenmag::check_params diffpair d [with $key $past]}
}
gives params/fingers_least ok {stenmag::check_params diffpair d [with fingers 2]; set ok ok}
refuses params/fingers_below "diffpair d: fingers '0'*" {stenmag::check_params diffpair d [with fingers 0]}

# SUBCIRCUITS
set reference [file join $root primitives diffpair diffpair.spice]
gives subckt/reference {DA DB GA GB S VSS} {dict get [stenmag::read_subckt $reference] ports}
gives subckt/groups {8 8} {
    set groups [stenmag::device_groups [stenmag::read_subckt $reference] [stenmag::check_params diffpair d $base] d]
    list [dict get [lindex $groups 0] fingers] [dict get [lindex $groups 1] fingers]
}
refuses subckt/missing "stenmag: cannot read subcircuit *" {stenmag::read_subckt [file join $cases no_such.spice]}
refuses subckt/garbled "*line 3: unreadable line*" {stenmag::read_subckt [file join $cases subckt_garbled.spice]}
refuses subckt/unfinished "*has no complete .subckt" {stenmag::read_subckt [file join $cases subckt_unfinished.spice]}
refuses subckt/no_width "*a device needs drain, gate, source, body, model, w and l" {stenmag::read_subckt [file join $cases subckt_no_width.spice]}
refuses subckt/multiplier "*without m or nf" {stenmag::read_subckt [file join $cases subckt_multiplier.spice]}
refuses subckt/wrong_length "d: XA1 has l 0.6, the params ask for 0.5" {
    stenmag::device_groups [stenmag::read_subckt [file join $cases subckt_wrong_length.spice]] [stenmag::check_params diffpair d $base] d
}
puts done
