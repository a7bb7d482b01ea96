source [file join [file dirname [info script]] lib.tcl]
set here [file join $cases inl_reference]

proc reference {netlist cap args} {
    global root here
    exec python3 [file join $root scripts inl_reference.py] [file join $here $netlist] --vdd 1.8 --cap $cap {*}$args
}

# UNIT VALUE
# The kit's unit is ca (w + dw) (l + dw). For a 3.0 um square this is 2.00 x 3.150 x 3.150 = 19.845 fF
# nominal, 2.23 x 3.245 x 3.245 = 23.482 fF at cap high and 1.78 x 3.055 x 3.055 = 16.613 fF at cap
# low, the figures the cap_value deck's bare device gives. Against a capacitor of that value to VSS,
# the unit takes TOP to half of VDD.
gives inl_reference/unit_nominal "v_top_0_mv = 0.000\nv_top_1_mv = 900.000\ninl_lsb = 0.0000" {reference unit_nom.spice nom}
gives inl_reference/unit_cap_high "v_top_0_mv = 0.000\nv_top_1_mv = 900.000\ninl_lsb = 0.0000" {reference unit_high.spice high}
gives inl_reference/unit_cap_low "v_top_0_mv = 0.000\nv_top_1_mv = 900.000\ninl_lsb = 0.0000" {reference unit_low.spice low}

# TWO UNITS
# TOP comes in two pieces and TOP_R1 in two, each joined by a resistor, and the substrate reaches
# ground through 1 mOhm. The units are 2 x 19.845 = 39.69 fF. TOP also sees 0.31 fF to TOP_R1,
# 6 fF to VSS and 4 fF to the substrate, 50.00 fF in all. The 2 fF from TOP_R0 to VSS does not touch
# TOP. With row 0 raised, V(TOP) = 1.8 V x 19.845 / 50 = 714.420 mV. With both rows raised,
# V(TOP) = 1.8 V x (39.69 + 0.31) / 50 = 1440.000 mV. The end-point line passes 720 mV at k = 1, so
# the INL is 5.58 mV over a 720 mV LSB, 0.0078 LSB.
gives inl_reference/two_units "v_top_0_mv = 0.000\nv_top_1_mv = 714.420\nv_top_2_mv = 1440.000\ninl_lsb = 0.0078" {
    reference two_units.spice nom
}
gives inl_reference/two_units_compared "transfer_error_lsb = 0.0000" {
    reference two_units.spice nom --compare [file join $here two_units.log]
}

# UNEQUAL UNITS
# A unit 3.0 um by 6.15 um is 2.00 x 3.15 x 6.30 = 39.69 fF, two units exactly. With Cu, Cu, 2 Cu the
# reference is 0, 450, 900 and 1800 mV, and with 2 Cu, Cu, Cu it is 0, 900, 1350 and 1800 mV. Against
# a straight line of 600 mV steps the errors are -150 and -300 mV in the first order and +300 and
# +150 mV in the second, so the largest is 300 mV, 0.5 LSB, once at k = 2 and once at k = 1.
gives inl_reference/small_unit_first "transfer_error_lsb = 0.5000" {
    reference small_first.spice nom --compare [file join $here linear.log]
}
gives inl_reference/large_unit_first "transfer_error_lsb = 0.5000" {
    reference large_first.spice nom --compare [file join $here linear.log]
}

# INL
# Against the end-point line the same two arrays are 0.5 LSB off, below it in the first and above it
# in the second, and the largest error falls at k = 2 and at k = 1.
gives inl_reference/inl_small_unit_first "v_top_0_mv = 0.000\nv_top_1_mv = 450.000\nv_top_2_mv = 900.000\nv_top_3_mv = 1800.000\ninl_lsb = 0.5000" {
    reference small_first.spice nom
}
gives inl_reference/inl_large_unit_first "v_top_0_mv = 0.000\nv_top_1_mv = 900.000\nv_top_2_mv = 1350.000\nv_top_3_mv = 1800.000\ninl_lsb = 0.5000" {
    reference large_first.spice nom
}

# REFUSALS
refuses inl_reference/missing_unit "*inl_reference: *missing_unit.spice: row 1 has no TOP units*" {
    reference missing_unit.spice nom
}
refuses inl_reference/garbled_capacitor "*inl_reference: *garbled_capacitor.spice line 4: capacitor Cw0 is not*6.0.1f*" {
    reference garbled_capacitor.spice nom
}
refuses inl_reference/top_shorted "*inl_reference: *TOP is joined by wiring to REF*" {
    reference shorted.spice nom
}
refuses inl_reference/floating_net "*inl_reference: *Cw0 reaches a_120_40#, which no pin or ground reaches*" {
    reference floating.spice nom
}
refuses inl_reference/value_missing "*inl_reference: *linear_short.log prints v_top_2_mv 0 times, not once*" {
    reference small_first.spice nom --compare [file join $here linear_short.log]
}
refuses inl_reference/unknown_corner "*inl_reference: cap corner 'slow' is none of nom, typ, high, low*" {
    reference two_units.spice slow
}

puts done
