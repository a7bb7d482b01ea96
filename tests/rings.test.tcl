source [file join [file dirname [info script]] checks_lib.tcl]

# RINGS
passes check/rings_clean rings rings_clean
passes check/rings_none_clean rings rings_none_clean
fails check/rings_gap_tile rings rings_gap_tile {"the ring is open at 1.380 0.680 um: *"} {"*li1*"}
fails check/rings_gap_step rings rings_gap_step {
    "ring tile ring_12 at 1.380 0.685 um is off the grid *"
    "the ring is open at 1.380 0.680 um: *"
}
fails check/rings_diagonal rings rings_diagonal {"the ring is open at 0.000 0.000 um: the flood from outside reaches r1_1_tap"}
fails check/rings_no_property rings rings_no_property {"no stenmag_ring property"}
fails check/rings_bad_kind rings rings_bad_kind {"stenmag_ring 'q' is not one of none, p, n"}
fails check/rings_not_drawn rings rings_not_drawn {"stenmag_ring is p but no ring_p tiles are drawn"}
fails check/rings_wrong_kind rings rings_wrong_kind {
    "ring tile ring_1 (ring_p_corner) is not of kind n"
    "ring tile ring_16 (ring_p) is not of kind n"
    "stenmag_ring is n but no ring_n tiles are drawn"
}
fails check/rings_none_drawn rings rings_none_drawn {"ring tile ring_5 (ring_p) is drawn in a cell with stenmag_ring none"}
fails check/rings_untied rings rings_untied {
    "the ring's li1 reaches no port label of the cell"
    "the ring's li1 reaches the B port of no tap_p instance"
} {"*open*"}
fails check/rings_corner_tie rings rings_corner_tie {"the ring's li1 reaches no port label of the cell"}
fails check/rings_two_nets rings rings_two_nets {"the ring's li1 reaches the ports of more than one net: GA, VSS"}
fails check/rings_untied_tap rings rings_untied_tap {"the ring's li1 reaches the B port of no tap_p instance"} {"*port label*" "*open*"}

puts done
