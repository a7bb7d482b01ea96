source [file join [file dirname [info script]] checks_lib.tcl]

# PROPERTY AND TILES
passes check/rings_clean rings rings_clean
passes check/rings_none_clean rings rings_none_clean
passes check/rings_base_diffpair rings base_diffpair
passes check/rings_base_crosspair rings base_crosspair
fails check/rings_no_property rings rings_no_property {"no stenmag_ring property"}
fails check/rings_bad_kind rings rings_bad_kind {"stenmag_ring 'q' is not one of none, p, n"}
fails check/rings_not_drawn rings rings_not_drawn {"stenmag_ring is p but no ring_p tiles are drawn"}
fails check/rings_wrong_kind rings rings_wrong_kind {
    "ring tile ring_1 (ring_p_corner) is not of kind n"
    "ring tile ring_16 (ring_p) is not of kind n"
    "stenmag_ring is n but no ring_n tiles are drawn"
}
fails check/rings_none_drawn rings rings_none_drawn {"ring tile ring_5 (ring_p) is drawn in a cell with stenmag_ring none"}

# LOOP
# The base pair with the side tile ring_64 left out
fails check/rings_gap_tile rings rings_gap_tile {"the ring is open at 13.340 0.680 um: *"} {"*li1*"}
# The base pair with ring_64 one 5 nm step up, which opens a gap one step tall below it
fails check/rings_gap_step rings rings_gap_step {
    "ring tile ring_64 at 13.340 0.685 um is off the grid"
    "the ring is open at 13.340 0.680 um: *"
}
# The base pair with the corner tile ring_1 left out, so that its two neighbours meet only at a corner
fails check/rings_diagonal rings rings_diagonal {"the ring is open at 0.000 0.000 um: the flood from outside reaches r1_2_dummy"}
# rings_clean with the side tile ring_12 left out, a ring with no device inside
fails check/rings_gap_no_devices rings rings_gap_no_devices {"the ring's tap diffusion closes no loop"}
# The base pair with its right dummy r1_7_dummy moved 3.68 um right, beyond the ring
fails check/rings_device_outside rings rings_device_outside {"instance r1_7_dummy lies outside the ring"} {"*open*"}
# The base pair with ring_64 drawn by ring_p_nsubdiff, ring_p in nsubdiff and nsubdiffcont
fails check/rings_nsubdiff_tile rings rings_nsubdiff_tile {
    "ring tile ring_64 (ring_p_nsubdiff) is not of kind p"
    "the ring is open at 13.340 0.680 um: *"
}
# The base pair with every ring_p read from rings_leaves/, where ring_p is drawn in nsubdiff under its own name
fails check/rings_folder_nsubdiff rings rings_folder_nsubdiff {
    "ring tile ring_5 (ring_p) is not of kind p"
    "the ring is open at *"
}
# The base pair with the bottom tile ring_9 drawn by ring_p_half, ring_p with its diffusion and li1 0.23 um wide
fails check/rings_half_tile rings rings_half_tile {"the ring is open at 1.380 0.000 um: *"} {"*kind*"}
# The base pair with the side tile ring_61 drawn by ring_p_half, whose half still shares an edge with both neighbours
passes check/rings_half_tile_side rings rings_half_tile_side

# TIE
fails check/rings_untied rings rings_untied {
    "the ring's li1 reaches no port label of the cell"
    "the ring's li1 reaches the B port of no tap_p instance"
} {"*open*"}
fails check/rings_corner_tie rings rings_corner_tie {"the ring's li1 reaches no port label of the cell"}
fails check/rings_two_nets rings rings_two_nets {"the ring's li1 reaches the ports of more than one net: GA, VSS"}
# The base pair with the mcon under both taps' li1 stubs on the VSS track removed
fails check/rings_untied_tap rings rings_untied_tap {"the ring's li1 reaches the B port of no tap_p instance"} {"*port label*" "*open*"}
# The base pair with the mcon under the left tap's stub removed, the right tap still tied
passes check/rings_untied_tap_one rings rings_untied_tap_one
# The base pair with its VSS port label renamed VDD, of use power
fails check/rings_tied_vdd rings rings_tied_vdd {"the ring's li1 reaches the port of VDD, not of the body net VSS"} {"*open*" "*tap_p*"}
# The base cross pair with its VDD port label renamed VSS, of use ground
fails check/rings_n_tied_vss rings rings_n_tied_vss {"the ring's li1 reaches the port of VSS, not of the body net VDD"} {"*open*" "*tap_n*"}
# The base pair with every ring tile drawn without its psubdiffcont (ring_p_bare, ring_p_corner_bare, ring_p_tie_bare)
fails check/rings_no_contacts rings rings_no_contacts {
    "the ring tiles draw no diffusion contact to tie the ring"
    "the ring's li1 reaches no port label of the cell"
    "the ring's li1 reaches the B port of no tap_p instance"
} {"*open*"}
# The base pair with the left tie tile ring_65 alone drawn without its psubdiffcont
passes check/rings_one_tie_bare rings rings_one_tie_bare

# DEVICES
# The base pair with its units and dummies drawn by unit_pfet and dummy_pfet
fails check/rings_p_around_pfets rings rings_p_around_pfets {
    "instance r1_2_dummy holds pfet_01v8 gates, but a ring of kind p surrounds nfet_01v8 only"
    "instance r1_3_unit0 holds pfet_01v8 gates, but a ring of kind p surrounds nfet_01v8 only"
} {"*open*" "*li1*"}
# The base cross pair with its units and dummies drawn by unit_nfet and dummy_nfet
fails check/rings_n_around_nfets rings rings_n_around_nfets {
    "instance r1_7_dummy holds nfet_01v8 gates, but a ring of kind n surrounds pfet_01v8 only"
    "instance r1_6_unit0 holds nfet_01v8 gates, but a ring of kind n surrounds pfet_01v8 only"
} {"*open*" "*li1*"}
# The base pair with r1_4_unit1 drawn by unit_nfet_drawn_p, a copy of unit_pfet
fails check/rings_p_one_pfet rings rings_p_one_pfet {"instance r1_4_unit1 holds pfet_01v8 gates, *"} {"*r1_3_unit0*"}
# The base pair with r1_4_unit1 drawn by unit_pfet_drawn_n, a copy of unit_nfet
passes check/rings_p_named_pfet rings rings_p_named_pfet

puts done
