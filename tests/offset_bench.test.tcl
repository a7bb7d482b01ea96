source [file join [file dirname [info script]] lib.tcl]

# STAND-IN COMPARATORS
# Behavioural comparators at VDD = 1 V, their X nodes behind 100 ps and an SR latch of two NAND gates.
# Ten halvings of +-150 mV end on the midpoint next to the trip point t, within 0.147 mV. Each case
# lists, after 1 and after 0, the offset at m = 2 and at m = 3 and the known shift, then the figures.
set figures {
    offset_after_1_mv %.3f offset_after_0_mv %.3f offset_m3_after_1_mv %.3f offset_m3_after_0_mv %.3f
    known_shift_after_1_mv %.3f known_shift_after_0_mv %.3f offset_mv %.3f offset_m3_mv %.3f known_shift_mv %.3f
    trip_worst_mv %.3f
}
proc expected {values} {
    set names {offset_after_1_mv offset_after_0_mv offset_m3_after_1_mv offset_m3_after_0_mv known_shift_after_1_mv
        known_shift_after_0_mv offset_mv offset_m3_mv known_shift_mv trip_worst_mv}
    return [join [lmap name $names value $values {string cat "$name = " $value}] \n]
}

# No history: t = 7 mV at m = 2 and -12 mV at m = 3, so 6.885 mV and -11.865 mV under both histories.
# The known 60 mV moves the first trip point to -53 mV, whose midpoint is -52.881 mV.
gives offset_bench/trip_points [expected {6.885 6.885 -11.865 -11.865 59.766 59.766 6.885 -11.865 59.766 -11.865}] {
    bench offset offset_bench/comparator $figures
}

# t is 1.5 mV higher after a decision of 1 and 1.5 mV lower after 0. With 6.7 mV at m = 2 and 12 mV at
# m = 3 the history after 1 is the worse at both common modes and in the known shift, and m = 3 gives
# the worst trip point. With -7 mV and -3 mV the history after 0 is the worse, and m = 2 the worst.
gives offset_bench/history_after_1 [expected {8.057 5.127 13.623 10.400 59.766 60.059 8.057 13.623 59.766 13.623}] {
    bench offset offset_bench/history_after_1 $figures
}
gives offset_bench/history_after_0 [expected {-5.420 -8.643 -1.611 -4.541 60.059 59.766 -8.643 -4.541 59.766 -8.643}] {
    bench offset offset_bench/history_after_0 $figures
}

# Both X nodes fall for about 0.9 ns before the loser returns, so the first stop finds no decision
# and the evaluation must run on. One that read OUT there would see the latch's forbidden state, OUT
# high, at every step.
gives offset_bench/both_fall [expected {6.885 6.885 -11.865 -11.865 59.766 59.766 6.885 -11.865 59.766 -11.865}] {
    bench offset offset_bench/both_fall $figures
}

# A comparator whose X nodes cross 10 % of VDD 4.7 ns after EVAL rises is read in time. One whose
# X nodes only start to fall 5.1 ns after EVAL is read at 4.8 ns at every evaluation, the priming
# ones too, so OUT keeps its state from the operating point, high, and every step decides 1.
gives offset_bench/late [expected {6.885 6.885 -11.865 -11.865 59.766 59.766 6.885 -11.865 59.766 -11.865}] {
    bench offset offset_bench/late $figures
}
gives offset_bench/too_late [expected {-149.854 -149.854 -149.854 -149.854 0.000 0.000 -149.854 -149.854 0.000 -149.854}] {
    bench offset offset_bench/too_late $figures
}

# A comparator whose X nodes never fall leaves OUT high from the operating point, so every step
# decides 1 under both histories and the searches end at the bottom of the range.
gives offset_bench/dead [expected {-149.854 -149.854 -149.854 -149.854 0.000 0.000 -149.854 -149.854 0.000 -149.854}] {
    bench offset offset_bench/dead $figures
}

puts done
