source [file join [file dirname [info script]] lib.tcl]

# STAND-IN COMPARATORS
# Behavioural comparators at VDD = 1 V with a trip point of 7 mV at the m = 2 common mode and -12 mV
# at m = 3, their X nodes behind 100 ps and an SR latch of two NAND gates. Ten halvings of +-150 mV
# end on the midpoint 6.885 mV beside 7 mV and -11.865 mV beside -12 mV, and the known 60 mV moves
# the first search's trip point to -53 mV, whose midpoint is -52.881 mV, a shift of 59.766 mV.
set figures {offset_mv %.3f offset_m3_mv %.3f known_shift_mv %.3f}
gives offset_bench/trip_points "offset_mv = 6.885\noffset_m3_mv = -11.865\nknown_shift_mv = 59.766" {
    bench offset offset_bench/comparator $figures
}

# Both X nodes fall for about 0.9 ns before the loser returns, so the first stop finds no decision
# and the step must run on. A step that read OUT there would see the latch's forbidden state, OUT
# high, at every step and end on -149.854 mV.
gives offset_bench/both_fall "offset_mv = 6.885\noffset_m3_mv = -11.865\nknown_shift_mv = 59.766" {
    bench offset offset_bench/both_fall $figures
}

# The falling X node crosses 10 % of VDD between the last two time points, after OUT has followed at
# 5.1 ns. A stop met at the last point would stay pending and halt the next step at its first point.
gives offset_bench/late "offset_mv = 6.885\noffset_m3_mv = -11.865\nknown_shift_mv = 59.766" {
    bench offset offset_bench/late $figures
}

# A comparator whose X nodes never fall leaves OUT high from the operating point, so every step
# decides 1 and the searches end at the bottom of the range, which fails the offset row.
gives offset_bench/dead "offset_mv = -149.854\noffset_m3_mv = -149.854\nknown_shift_mv = 0.000" {
    bench offset offset_bench/dead $figures
}

puts done
