# Facts about sky130A that the package and the checks share. Magic names come from sky130A.tech.

set kit [dict create]

# MAGIC
dict set kit magic tech sky130A
dict set kit magic layers [dict create li1 locali met1 metal1 met2 metal2 met3 metal3 met4 metal4 \
                               mcon viali via1 via1 via2 via2 via3 via3 nwell nwell]

# Magic writes a via's cuts inset by this border from the via area, so the area is drawn larger by it
# on every side (sky130A.tech, cifoutput squares-grid), in internal units at magscale 1 2.
dict set kit magic borders [dict create mcon 0 via1 11 via2 8 via3 12]

# CONDUCTORS
# The planes that each type lies on; a contact type joins the planes of its two layers.
dict set kit planes [dict create \
    psubdiffcont {diff li} nsubdiffcont {diff li} psubdiff diff nsubdiff diff \
    ndiffc {diff li} pdiffc {diff li} polycont {poly li} \
    locali li viali {li m1} metal1 m1 via1 {m1 m2} metal2 m2 via2 {m2 m3} metal3 m3 via3 {m3 m4} metal4 m4]

# DEVICES
# Gate types of the transistors, with the body tap that each ring kind draws.
dict set kit gates [dict create nmos nfet_01v8 pmos pfet_01v8]
dict set kit taps [dict create p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}]
dict set kit ring_device [dict create p nfet_01v8 n pfet_01v8]
dict set kit ring_body [dict create p VSS n VDD]

# LEAVES
# The model name is the prefix and the device; each device type has its leaves and its body's port use.
dict set kit model_prefix sky130_fd_pr__
dict set kit leaves nfet_01v8 [dict create unit unit_nfet dummy dummy_nfet tap tap_p switch switch_n switch_tap tap_p_step use ground]
dict set kit leaves pfet_01v8 [dict create unit unit_pfet dummy dummy_pfet tap tap_n switch switch_p switch_tap tap_n_step use power]

# MiM unit leaves by the column, in placement steps from the unit's left edge, of their bottom-plate pad.
# The first is the unit's centre, where an array puts every pad unless its pads map says otherwise.
dict set kit mim_pads [dict create 5 mim_unit 3 mim_unit_c3]

# WELLS
# The space that a foreign well keeps from each Magic type: n diffusion (diff/tap.9) and p taps (diff/tap.11).
dict set kit well_clear [dict create ndiff 0.34 ndiffc 0.34 nmos 0.34 psubdiff 0.13 psubdiffcont 0.13]
