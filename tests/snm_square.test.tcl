source [file join [file dirname [info script]] lib.tcl]
set here [file join $cases snm_square]

proc square {forced_w forced_wb args} {
    global root here
    exec python3 [file join $root scripts snm_square.py] [file join $here $forced_w] [file join $here $forced_wb] {*}$args
}

# HAND CASE
# At VDD = 1 V, curve A takes WB from 1 V down to 0 V in a straight line as W goes from 0.4 V to
# 0.65 V, and curve B takes W from 1 V to 0 V as WB goes from 0.3 V to 0.55 V, both with a slope of -4.
# In the lobe of W low the square stands on curve B's foot at (0, 0.55) and its top right corner meets
# the slope of A, 0.55 + s = 1 - 4 (s - 0.4), so s = 0.41 V. In the lobe of W high the same holds with
# the curves' roles exchanged, 0.65 + s = 1 - 4 (s - 0.3), so s = 0.31 V. A corner further up or
# further right of either foot gives a smaller square.
gives snm_square/hand "square_low_lobe_mv = 410.0\nsquare_high_lobe_mv = 310.0\nsnm_square_mv = 310.0" {
    square hand_forced_w.txt hand_forced_wb.txt
}

# The mirrored curves hold the smaller square in the other lobe.
gives snm_square/hand_mirrored "square_low_lobe_mv = 310.0\nsquare_high_lobe_mv = 410.0\nsnm_square_mv = 310.0" {
    square mirror_forced_w.txt mirror_forced_wb.txt
}

# DIFFERENCE
# The figure is the square's SNM less the deck's, below it in the first log and above it in the second.
gives snm_square/difference_positive "square_low_lobe_mv = 410.0\nsquare_high_lobe_mv = 310.0\nsnm_square_mv = 310.0\nsnm_method_difference_mv = 0.4" {
    square hand_forced_w.txt hand_forced_wb.txt --compare [file join $here hand.log]
}
gives snm_square/difference_negative "square_low_lobe_mv = 410.0\nsquare_high_lobe_mv = 310.0\nsnm_square_mv = 310.0\nsnm_method_difference_mv = -0.4" {
    square hand_forced_w.txt hand_forced_wb.txt --compare [file join $here above.log]
}

# LIMITS
# Curve A lowered by 8 uV still meets the low lobe's corner within the 10 uV allowed, and lowered
# by 12 uV it takes one 0.5 mV step off that square.
gives snm_square/corner_within "square_low_lobe_mv = 410.0\nsquare_high_lobe_mv = 310.0\nsnm_square_mv = 310.0" {
    square lowered_8uv_forced_w.txt hand_forced_wb.txt
}
gives snm_square/corner_past "square_low_lobe_mv = 409.5\nsquare_high_lobe_mv = 310.0\nsnm_square_mv = 310.0" {
    square lowered_12uv_forced_w.txt hand_forced_wb.txt
}

# The forced WB ends 0.9 mV short of the forced W in the first case and 1.1 mV short in the second.
gives snm_square/span_within "square_low_lobe_mv = 410.0\nsquare_high_lobe_mv = 310.0\nsnm_square_mv = 310.0" {
    square hand_forced_w.txt near_forced_wb.txt
}
refuses snm_square/span_past "snm_square: the forced W runs from 0 V to 1 V and the forced WB from 0 V to 0.9989 V, not over one span" {
    square hand_forced_w.txt short_forced_wb.txt
}
refuses snm_square/no_step "snm_square: a grid step of 0.0 mV" {
    square hand_forced_w.txt hand_forced_wb.txt --step 0
}

# REFUSALS
refuses snm_square/missing_curve "snm_square: cannot read *absent_forced_w.txt: No such file or directory" {
    square absent_forced_w.txt hand_forced_wb.txt
}
refuses snm_square/garbled_number "snm_square: *garbled_forced_w.txt line 51 is not three numbers: '*6.4.0000000e-01'" {
    square garbled_forced_w.txt hand_forced_wb.txt
}
refuses snm_square/nan "snm_square: *nan_forced_w.txt line 51 is not three numbers: '*nan'" {
    square nan_forced_w.txt hand_forced_wb.txt
}
refuses snm_square/columns_swapped "snm_square: *swapped_forced_w.txt does not begin with the columns sweep, v(w), v(wb)*" {
    square swapped_forced_w.txt hand_forced_wb.txt
}
refuses snm_square/files_swapped "snm_square: *hand_forced_wb.txt line 3: the forced node W does not rise" {
    square hand_forced_wb.txt hand_forced_w.txt
}
refuses snm_square/repeated_point "snm_square: *repeated_forced_w.txt line 32: the forced node W does not rise" {
    square repeated_forced_w.txt hand_forced_wb.txt
}
refuses snm_square/one_point "snm_square: *one_point_forced_w.txt holds 1 point, too few for a curve" {
    square one_point_forced_w.txt hand_forced_wb.txt
}
refuses snm_square/log_missing "snm_square: cannot read *absent.log: No such file or directory" {
    square hand_forced_w.txt hand_forced_wb.txt --compare [file join $here absent.log]
}
refuses snm_square/log_without_snm "snm_square: *none.log prints hold_snm_mv 0 times, not once" {
    square hand_forced_w.txt hand_forced_wb.txt --compare [file join $here none.log]
}
refuses snm_square/log_twice "snm_square: *twice.log prints hold_snm_mv 2 times, not once" {
    square hand_forced_w.txt hand_forced_wb.txt --compare [file join $here twice.log]
}
refuses snm_square/log_nan "snm_square: *nan.log gives hold_snm_mv 'nan', not a number" {
    square hand_forced_w.txt hand_forced_wb.txt --compare [file join $here nan.log]
}

puts done
