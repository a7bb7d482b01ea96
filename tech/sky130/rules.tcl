# Values in um from the sky130 periphery rules; rule names as in the kit's KLayout deck.
# Enclosures are given as {side end}: the least on every side, and the wider one on one pair of opposite sides.

set rules [dict create]

# PLACEMENT GRID
dict set rules grid x 0.46           ;# contacted poly pitch: licon.1 0.17 + 2 x licon.11 0.055 + poly.1a 0.15, rounded up
dict set rules grid y 0.34           ;# met1 pitch with an mcon pad: m1.4 pad 0.23 + m1.1 0.14 half-width + m1.2 0.14, rounded up
dict set rules grid db 0.005         ;# manufacturing grid

# ROUTING LAYERS
dict set rules li1 pitch 0.46        ;# grid.x
dict set rules li1 width 0.17        ;# li.1
dict set rules li1 space 0.17        ;# li.3
dict set rules li1 end 0.17          ;# li.3
dict set rules li1 direction vertical

dict set rules met1 pitch 0.34       ;# grid.y
dict set rules met1 width 0.14       ;# m1.1
dict set rules met1 space 0.14       ;# m1.2
dict set rules met1 end 0.14         ;# m1.2
dict set rules met1 direction horizontal

dict set rules met2 pitch 0.46       ;# grid.x
dict set rules met2 width 0.14       ;# m2.1
dict set rules met2 space 0.14       ;# m2.2
dict set rules met2 end 0.14         ;# m2.2
dict set rules met2 direction vertical

dict set rules met3 pitch 0.68       ;# two met1 tracks
dict set rules met3 width 0.30       ;# m3.1
dict set rules met3 space 0.30       ;# m3.2
dict set rules met3 end 0.30         ;# m3.2
dict set rules met3 direction horizontal

dict set rules met4 pitch 0.92       ;# two li1 tracks
dict set rules met4 width 0.30       ;# m4.1
dict set rules met4 space 0.30       ;# m4.2
dict set rules met4 end 0.30         ;# m4.2
dict set rules met4 direction vertical

# VIAS
dict set rules mcon below li1
dict set rules mcon above met1
dict set rules mcon size 0.17                ;# ct.1
dict set rules mcon space 0.19               ;# ct.2
dict set rules mcon enclosure below {0 0}    ;# ct.4
dict set rules mcon enclosure above {0.03 0.06}  ;# m1.4, m1.5
dict set rules mcon diagonal 0

dict set rules via1 below met1
dict set rules via1 above met2
dict set rules via1 size 0.15                ;# via.1a
dict set rules via1 space 0.17               ;# via.2
dict set rules via1 enclosure below {0.055 0.085}  ;# via.4a, via.5a
dict set rules via1 enclosure above {0.055 0.085}  ;# m2.4, m2.5
dict set rules via1 diagonal 0

dict set rules via2 below met2
dict set rules via2 above met3
dict set rules via2 size 0.20                ;# via2.1a
dict set rules via2 space 0.20               ;# via2.2
dict set rules via2 enclosure below {0.04 0.085}   ;# via2.4, via2.4a
dict set rules via2 enclosure above {0.065 0.065}  ;# m3.4
dict set rules via2 diagonal 0

dict set rules via3 below met3
dict set rules via3 above met4
dict set rules via3 size 0.20                ;# via3.1
dict set rules via3 space 0.20               ;# via3.2
dict set rules via3 enclosure below {0.06 0.09}    ;# via3.4, via3.5
dict set rules via3 enclosure above {0.065 0.065}  ;# m4.3
dict set rules via3 diagonal 0

# SPACES OUTSIDE THE ROUTING
dict set rules diff space 0.27       ;# difftap.3
dict set rules poly space 0.21       ;# poly.2
dict set rules tap distance 15.0     ;# LU.2, most distance from diffusion to a tap of its well
dict set rules nwell width 0.84      ;# nwell.1
dict set rules nwell space 1.27      ;# nwell.2a
