source [file join [file dirname [info script]] checks_lib.tcl]

# DUMMIES
passes check/dummies_clean dummies dummies_clean
fails check/dummies_left_missing dummies dummies_left_missing \
    {"row at y 2.040 um: the left end is r2_2_unit0 (unit_nfet) at x 0.920 um, not a dummy"} {"*right end*" "*y 0.340*"}
fails check/dummies_right_missing dummies dummies_right_missing \
    {"row at y 2.040 um: the right end is r2_4_unit0 (unit_nfet) at x 4.600 um, not a dummy"} {"*left end*" "*y 0.340*"}

puts done
