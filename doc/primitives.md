# Primitives

stenmag builds each primitive from hand-drawn sky130 leaves on a placement grid of 0.46 um by 0.34 um. A primitive is a stack of bands. Each band is one row of leaves with met1 tracks below and above it. A port of a leaf below its centre line leaves downwards and one above it upwards, and each net gets a track segment on a side only where it has contacts there.

- Segments that do not overlap share a track. The left-edge algorithm fills the tracks from the leaves outwards, keeps one column between segments on a track, and never puts vias on the same or neighbouring columns of two neighbouring tracks, since the rules dict allows no diagonal via.
- A net that is a port, or that has segments in more than one place, gets one met2 strap that joins them and ends in a pin at the top edge. Strap columns are searched so that the cell comes out lowest, and matched pairs take columns mirrored about the centre.
- Where a net has a contact above one band and below the next on the same column, li1 runs straight across between them.
- The band layout is plain Tcl (`lib/stenmag/band.tcl`) and returns a plan that small Magic procedures paint. The kit's facts, such as layer names, via borders, the model prefix and the leaves of each device type, are in `tech/sky130/kit.tcl`, where the checks read them too.

Matched rows start and end with a tap and a whole dummy unit. A switch row is a one-step tap, a free step and fingers one contacted-poly pitch apart.

We call every primitive as `stenmag::NAME cellname params subckt`, or through `stenmag::primitive NAME cellname params subckt`, where subckt is a file that holds the cell's subcircuit alone, or a file and the name of the subcircuit in it, as a block's schematic holds several. The switch primitive's own proc is `stenmag::switch_row`, since a proc named `switch` would hide Tcl's `switch` inside the package. The subcircuit names the nets and lists every finger as a device of its own, without `m` or `nf`. The params say how to draw it, and both must agree on every device.

## Leaves

| leaf | use |
|---|---|
| `unit_nfet`, `unit_pfet` | one finger pair, source on both sides of a shared drain, W 0.42 um and L 0.15 um at base, stretched to size |
| `dummy_nfet`, `dummy_pfet` | the unit with source, drain and gate tied to the body |
| `switch_n`, `switch_p` | one finger at one contacted-poly pitch (0.46 um), its contacts on the leaf edges so that neighbours share diffusion, its gate contact off the diffusion on the left column; placed flipped in turn, so that gate contacts fall above and below the diffusion; L stays 0.15 um |
| `tap_p`, `tap_n` | body tap at each end of a matched row |
| `tap_p_step`, `tap_n_step` | one-step body tap at the start of a switch row |
| `mim_unit` | one cap_mim_m3_1 of 3.0 um x 3.0 um on a 4.6 um x 5.1 um outline, its met3 bottom plate brought down by a via2 to a met2 pin `B`, its top plate up to met4 `T` through a 1.06 um x 0.48 um contact at its centre, with the capm.11 space to foreign met3 kept inside the outline |
| `mim_dummy` | the unit with its plates joined by a via3, so that its one port `T` ties both |
| `ring_p`, `ring_n` with their corners and ties | guard-ring tiles of one grid step, and tie tiles of one step by two that carry the mcon to a body track |

A stretched leaf is saved in `build/mag` under the leaf's name and its exact size on the 5 nm grid, `unit_nfet_w0p425_l0p15` for W 0.425 um and L 0.15 um. Where that name already holds a leaf of another size, in the Magic session or in `build/mag`, the build stops with an error rather than use it. `tests/sizes.test.tcl` builds W 0.42 and 0.425, and L 0.15 and 0.155, in one session and in two builds, and each cell extracts its own size and passes LVS.

## Parameters

| key | values | primitives |
|---|---|---|
| `device` | `nfet_01v8`, `pfet_01v8`; `cap_mim_m3_1` for mimarray | all but switch |
| `w`, `l` | um, above 0, at most 20 (w) and 8 (l), on the 5 nm grid; w may give one size for each device of a two-device primitive | all but switch |
| `wn`, `wp`, `l` | n and p finger widths and the common length of a switch | switch |
| `units` | 1 to 64, one count or one for each device | all but switch |
| `fingers` | even, 2 to 8, per unit | diffpair, mirror, cascode, crosspair, decap |
| `pattern` | `ABBA` (one row symmetric about its centre, at most one odd count and then an odd total), `ABAB` (two rows, the second reversed, an even count on every device), `cc` (two rows, two devices with even counts) | diffpair, mirror, cascode, crosspair |
| `dummies` | 1 to 4 dummy units at each row end, or for a switch the off fingers that the subcircuit lists at each row end | all but dummy |
| `ring` | `none`, `p` (nfet), `n` (pfet); switch and mimarray take `none` only | all |
| `groups` | group names with their unit counts | mimarray |
| `rows`, `columns` | 1 to 64 | mimarray |
| `placement` | `cc` (two groups in a checkerboard), or a map: rows bottom to top, each a list of group names by column | mimarray |
| `pads` | `centre`, or a map like `placement` of each unit's bottom-plate pad column, 5 (the centre, leaf `mim_unit`) or 3 steps from the unit's left edge (leaf `mim_unit_c3`) | mimarray |
| `row_pitch` | um, whole placement steps, at least the unit's 5.1 um | mimarray |

A pattern takes only the unit counts that let every device centre on the array. Rows below are listed top first.

- `ABBA` lays one row symmetric about its centre. At most one device may have an odd count, and that device takes the centre, so the total is then odd. Units 1 and 4 give BBABB.
- `ABAB` spreads half of each count evenly along a row and lays the reversed row under it, so every device needs an even count.
- `cc` takes two devices with even counts. Equal counts give ABBA over BAAB, or where half a count is odd, as in 6:6, an alternating row over its complement. Unequal counts give the halves spread evenly along a row with its reversal under it, so units 2 and 6 give BABB over BBAB. Each device has the same number of units in each row, which centres it in y, and the reversal centres it in x. An odd count cannot be split evenly between two rows, so counts such as 1:3 or 3:5 are refused with an error that names the pattern and the counts.
- `cc` refuses three or more devices, since `ABAB` already lays the same row and reversal for any number of devices.

A matched row has a tap at each end and none between. The kit's latch-up rule LU.2 keeps every diffusion within 15 um of a tap of its well, so a row wider than 30 um needs ring p or n, and the band layout refuses it with ring none.

A wrong key, a missing key or a value outside its table is refused with one error that names the primitive and the cell, and nothing is written for that cell.

## Reference instances

The sources are in `primitives/NAME/`, and `doc/diffpair.md` covers the two pairs in more depth. Pins are listed in `pins/CELL.pins` and the abstracts in `lef/CELL.lef`.

| cell | circuit | params | size |
|---|---|---|---|
| `diffpair` | input pair, `DA DB GA GB S VSS` | nfet, W 0.5 L 0.5, 4 units of 2 fingers, `cc`, ring p | 19.32 um x 7.82 um |
| `diffpair_w1` | input pair, `DA DB GA GB S VSS` | nfet, W 1.0 L 0.5, 2 units of 2 fingers, `cc`, ring p | 13.80 um x 7.82 um |
| `mirror` | 1:4 mirror, `REF OUT VSS` | nfet, W 0.5 L 1.0, units 1 and 4, `ABBA`, ring p | 28.52 um x 3.74 um |
| `cascode` | stacked pair, `D G1 G2 S VSS` | nfet, W 0.5 L 0.5, 2 units each, `ABBA`, ring p | 19.32 um x 4.42 um |
| `crosspair_n` | cross-coupled pair, `A B S VSS` | nfet, W 0.5 L 0.15, 2 units each, `ABBA`, ring p | 13.80 um x 4.42 um |
| `crosspair_p` | cross-coupled pair, `A B S VDD` | pfet, W 1.0 L 0.15, 2 units each, `ABBA`, ring n | 13.80 um x 4.76 um |
| `switch` | inverter into a transmission gate, `IN OUT EN ENB VDD VSS` | wn 0.42, wp 0.84, L 0.15, 1 dummy finger, ring none | 3.22 um x 5.78 um |
| `rowdrive` | the column row's two drivers, `IN EN W WB TH THB BP BPR VDD VSS` | wn 0.42, wp 0.84, L 0.15, 1 dummy finger, ring none | 5.06 um x 8.84 um |
| `dummy` | four dummy leaves, `VSS` | nfet, W 0.5 L 0.5, ring none | 12.88 um x 2.38 um |
| `decap` | MOS capacitor, `VDD VSS` | nfet, W 1.0 L 1.0, 4 units of 2 fingers, ring none | 23.92 um x 2.72 um |
| `mimarray` | two groups of 8 unit caps, `TA TB A_R0 ... B_R7 VSS` | 3.0 um units, 8 rows of 2 columns, `cc`, pads at the centre, row pitch 6.46 um, 1 dummy row at each end | 9.20 um x 63.24 um |

A switch row keeps the subcircuit's order of fingers. A finger shares diffusion with the one before it when the two have a net in common, and otherwise the row leaves two free steps. The first and last fingers of each row are off devices listed in the subcircuit, gate and outer diffusion on the body, so that a row that ends on a signal net never joins it to the body (finding 12 of the design review). In the switch the n row reads VSS, IN, X, EN, OUT. The `rowdrive` rows both start and end on the buffer output `INB`, so that its end fingers are of the kind the finding is about. Each row's flips start either way, and the package lays out every choice and keeps the smallest cell.

`rowdrive` is the density case for the column's row. For each of the `TOP` and `REF` units it holds an inverter buffer, an n and p pass pair from the buffer output to the bottom plate (`BP` or `BPR`) gated by the select and its complement (`W`, `WB` or `TH`, `THB`), and an n and p pair from `VSS` to the bottom plate gated the other way.

## Results

All figures come from `signoff run signoff/primitives.toml` on commit b6b45c7, on layouts extracted with wire resistance and capacitance, at the five locked corners unless a row says otherwise.

| cell | check or row | result | bound |
|---|---|---|---|
| all eleven | DRC (KLayout deck and Magic full rules), LVS with device sizes, LEF | pass | |
| all but `dummy` | PEX | pass | |
| `dummy` | PEX | fails, listed in `signoff/pending` | |
| all eleven | area goal, the area of the dense rows, or of `mimarray`, plus 5 % | pass | see the density table |
| `diffpair` | systematic offset | -0.009 uV at ss_hot, the worst | within 1 mV |
| `diffpair` | random offset, mean minus and plus 3 sigma of 100 samples at tt | -21.5 mV and 20.6 mV, listed in `signoff/pending` | within 20 mV |
| `diffpair_w1` | systematic offset | -1.00 uV at ff_hot, the worst | within 1 mV |
| `diffpair_w1` | random offset, as above | -14.2 mV and 13.4 mV | within 20 mV |
| `mirror` | output to reference current at 10 uA | 3.956 at ss_cold, the lowest, to 4.043 | 3.8 to 4.2 |
| `mirror` | time to regain 90 % of the output after 1 ms with a 4 uA reference off, ss_cold only | 12.8 ns, printed as a stretch row | 10 ns |
| `decap` | capacitance at 1 MHz | 68.4 fF at ss_hot, the lowest, to 70.1 fF | at least 60 fF |
| `switch` | path resistance pulling up, output at VDD/2 | 27.0 kOhm at ss_cold, the worst | at most 30 kOhm |
| `switch` | path resistance pulling down | 16.5 kOhm at ss_hot, the worst | at most 30 kOhm |
| `mimarray` | capacitance of one unit between its plates, tt only | 20.31 fF | 19.25 fF to 20.44 fF |
| `mimarray` | the same unit at cap high and cap low, printed as a stretch row | 23.94 fF and 17.07 fF, 2.0 % and 2.8 % above the model's 23.48 fF and 16.61 fF | |

The dummy row has a single net, its body, which is also the substrate. Its wiring capacitance is therefore 0 fF, and the pex check of `signoff` fails it. `tests/extracted.test.tcl` reads the build's own extraction of the row in its place and finds four dummy leaves of two fingers with every terminal on `VSS`.

The 30 kOhm bound on the switch path comes from the column. One row's unit capacitor of 19.8 fF must settle to 0.1 LSB of a 16-LSB swing, a factor of 160, within the 3 ns settling time, which needs a time constant of 0.59 ns.

The stretch row on the mirror is the case of the column's tail at rest, and `doc/column16.md` draws the conclusions. The cascode, the cross-coupled pairs and `rowdrive` have no bench of their own yet. They are measured where the comparator and the row use them.

## Density

`make density` builds, with Magic's own sky130 device generator, the devices of each reference subcircuit, one generated device for each set of fingers that share drain and gate, bare and, where ours has one, with a guard ring. End dummy fingers of a switch row are left out. For the switch rows it also sums the `sky130_fd_sc_hd` cells that do the same job. The kit has no transmission gate, so each n and p pass pair counts as `sky130_fd_sc_hd__einvn_0`, the smallest cell that drives its output only while enabled, and each buffer as `sky130_fd_sc_hd__inv_1`. Our area is the cell outline. The table comes from `make density` on the dense rows.

| cell | ours (um2) | generator bare (um2) | generator with ring (um2) | standard cells (um2) | ours / generator | ours / standard cells |
|---|---|---|---|---|---|---|
| `diffpair` | 151.08 | 18.24 | 41.55 |  | 3.64 |  |
| `diffpair_w1` | 107.92 | 12.97 | 29.95 |  | 3.60 |  |
| `mirror` | 106.66 | 18.60 | 42.22 |  | 2.53 |  |
| `cascode` | 85.39 | 9.52 | 25.12 |  | 3.40 |  |
| `crosspair_n` | 61.00 | 6.10 | 18.67 |  | 3.27 |  |
| `crosspair_p` | 65.69 | 10.28 | 22.90 |  | 2.87 |  |
| `switch` | 18.61 | 5.91 |  | 8.76 | 3.15 | 2.12 |
| `rowdrive` | 44.73 | 17.73 |  | 27.53 | 2.52 | 1.63 |
| `dummy` | 30.65 | 9.12 |  |  | 3.36 |  |
| `decap` | 65.06 | 19.95 |  |  | 3.26 |  |

The dense rows shrank every reference cell or left it as it was. The sign-off areas, which count the layout's bounding box, went as follows.

| cell | before (um2) | after (um2) |
|---|---|---|
| `diffpair` | 177.89 | 157.93 |
| `diffpair_w1` | 137.27 | 113.38 |
| `mirror` | 124.57 | 114.79 |
| `cascode` | 98.05 | 91.39 |
| `crosspair_n` | 70.39 | 65.61 |
| `crosspair_p` | 79.41 | 74.59 |
| `switch` | 61.93 | 18.68 |
| `rowdrive` | | 44.73 |
| `dummy` | 30.65 | 30.65 |
| `decap` | 73.20 | 65.06 |

The matched primitives stay at 2.5 to 3.6 times the ringed generator. Their units are finger pairs with a whole dummy unit and a tap at each row end, and every net keeps its own met2 strap.

## Layout checks

`make check` runs four checks of our own on every reference instance and block, and all pass. Each check reads the saved .mag files in plain Tcl as Magic reads them. Layer aliases come from the kit's Magic technology file, nothing after the end marker counts, and a use line's folder says which file a subcell is. The checks go through the whole hierarchy, so a block's check covers its primitives.

| check | holds |
|---|---|
| `grid` | every instance origin and outline corner on the placement grid, every outline a whole number of steps, every coordinate on the 5 nm grid, and in every routed cell each wire centred on its track and each via on a crossing of its two layers' tracks |
| `centroid` | units found by their gate area and by the nets their D and G ports reach, each device's gate-area centroid within 5 nm of the centroid of all matched gate area, and a matched list of two or more devices that the units form; in a MiM array, each group's plate-area centroid within 5 nm of all units', the group read from the pin that its bottom plate reaches |
| `dummies` | the leaf beside each end device of a row is a dummy of the row's device type that abuts it, and the units of a row abut each other; a switch finger is a dummy when its gate reaches only the tap net of its primitive, or for a primitive without taps, as in `cim_row`, the tap diffusion of the block that places it; in a MiM array, a dummy unit at both ends of every column, at one row pitch |
| `rings` | the `stenmag_ring` property, and for p or n a closed loop of the ring's own tap diffusion round every device, with only nfets inside a p ring and pfets inside an n ring, tied from the ring's contacts to the body net's port (`VSS` for p, `VDD` for n) and to a row-end tap |

The ring's side columns hold tie tiles, two steps tall, where the body tracks cross the ring. Their mcon sits at the centre of the ring column, half a step off the li1 tracks, so it is drawn in the leaf and the routing keeps every via on a crossing.

The primitives run plants four faults in a copy of the project and catches all four. A met1 gap in `tap_p` fails DRC. A ring with one tile left out, and a ring procedure that returns at once, each fail the rings check. A switch row whose end dummy fingers are tied wholly to the body, with the band no longer refusing two nets on one column, shorts `INB` of `rowdrive` to `VSS` and fails LVS.

## Hand checks

We compared three figures with a hand calculation. The decap's gate oxide of 8 um2 at the model's 4.148 nm and a relative permittivity of 3.9 gives 66.6 fF, and the extracted cell gives 70.5 fF at tt, the rest being overlap and wiring. The mirror's unit ratio of 4 sits within 1.1 % of every corner's figure. The kit's MiM model gives a 3.0 um unit ca (w + dw) (l + dw), 2.00 fF/um2 x 3.15 um x 3.15 um = 19.85 fF nominal, and the extracted unit reads 20.31 fF at tt, the rest being its met4 over its met3.

## MiM arrays

`stenmag::mimarray` places unit caps in rows and columns by its map, with a row of `mim_dummy` units closing both ends of every column. Each unit's bottom plate is a pin named by its group and row, such as `REF2_R5`, since units that share a top plate cannot be told apart by their nets, and the map goes into the cell as `stenmag_groups`. A map whose groups do not all centre on the array is refused.

Each top-plate net climbs on its own met4 track from unit to unit, one a row, over its own units only. Where it changes column between two rows it jogs across the gap. Where two nets cross in a gap, one jogs on met4 and the other on met3, on the lowest met3 track that keeps capm.11's 1.34 um from both rows' caps, which a row pitch of 6.46 um leaves room for. The met3 crossing goes to each net in turn, so that both plates carry the same wiring. The dummies of each dummy row share a met4 strap, their piece of `VSS`, and the level above joins the pieces.

The unit keeps its met4 to the track and a patch over its top-plate contact. Magic's sky130A extraction puts the MiM top plate on a plane of its own, so it counts met4 over a unit as coupling to the unit's met3 plate, which the top plate shields in silicon. In `signoff sim` of the `cap_value` bench at tt, the extracted unit read 20.76 fF, 4.6 % above the kit's 19.85 fF, with met4 over the whole plate, and reads 20.31 fF, 2.3 % above, with the track and patch alone.

The column's `cap_array` is a MiM array of 16 rows, described in `doc/column16.md`.

## Blocks

`stenmag::block cellname rows nets ports` places built primitives in rows, bottom to top and left to right, and routes the nets between their pins over the cells on met3 and met4. Cells keep one placement step from their neighbours, and more where their wells would break a well rule. Each net takes one met4 trunk, and each of its pins one met3 branch from the pin's met2 strap to the trunk, packed on the tracks by the left-edge algorithm. A port is labelled on its trunk at the block's top edge. The layout arithmetic is plain Tcl in `lib/stenmag/block.tcl`, tested by `tests/block.test.tcl`, and `tests/block.magic.tcl` builds a small block and holds it to Magic's DRC, the four checks and its extraction. The comparator is the first block, in `doc/strongarm.md`. The router does not yet route a differential pair's nets alike, and the comparator's offset shows it.

## Limitations

- A switch band takes one W for all its fingers. Contacts shared by abutting leaves of different W would carry cuts that do not line up. The switch leaf keeps its diffusion on its centre line, so it takes W in steps of 10 nm.
- A switch row has one tap, at its start, so it may be at most 15 um long.
- A cross-coupled pair may have a source for each device, as the StrongARM's n pair does. Its matched nets are the two drains.
- The switch takes no ring, since a ring round mixed n and p rows would tie only one of the bodies.
- The unit leaf is one finger pair, so a unit holds an even number of fingers.

## Sweep

We keep 26 fixed parameter sets in `tests/cases/sweep/`, each a params file and a subcircuit, so that every run judges the library on more than the reference instances. Each set is named `sweep_PRIMITIVE_DEVICE` and then what it adds. 17 of them build and 9 are refused.

The sets cover every primitive, nfet and pfet for each primitive that takes a device, each pattern with each device type, and widths from 0.42 um to 2.5 um at lengths from 0.15 um to 2.5 um. `sweep_diffpair_n_abab_fine` has W 0.425 um beside the 0.42 um of `sweep_diffpair_n_abba`, and `sweep_mirror_n_cc_unequal` is a 2:6 `cc` mirror. `sweep_switch_broken` has rows of nine fingers that carry three paths with no net in common, so each row breaks its diffusion twice.

- `scripts/sweep_cases.tcl` writes the params and subcircuits of every set but the two switches from its table. The two switch sets are written by hand.
- The sets that build form the Makefile's `SWEEP` list. `make views` builds each in its own Magic run into `build/sweep/`, `make check` runs the four layout checks on them, and `signoff run signoff/primitives.toml` judges them in DRC, LVS, PEX and LEF.
- Their views stay out of `build/lef/` and `build/pins/`, where the rebuilt check fails on any file without a committed copy. The lef check judges each sweep cell's LEF as it is built, and none of their views is committed.
- A refused set has a file `NAME.refused` beside it that holds its exact error. `tests/sweep.magic.tcl` runs each through `stenmag::primitive` and checks the error, and that no view of the cell was written.
- `tests/sweep.test.tcl` checks that every set is either refused or in both `SWEEP` and the sign-off cells, that the generated files are the script's output, and that each sized leaf a built cell places carries the size that its params ask for.

| set | params | sign-off and layout checks |
|---|---|---|
| `sweep_diffpair_n_abba` | nfet, W 0.42 L 0.15, 2 units of 2 fingers, `ABBA`, ring p | pass |
| `sweep_diffpair_n_abab_fine` | nfet, W 0.425 L 0.15, 2 units of 2 fingers, `ABAB`, ring p | pass |
| `sweep_diffpair_p_cc` | pfet, W 1.0 L 0.5, 2 units of 4 fingers, `cc`, 2 dummies, ring n | pass |
| `sweep_mirror_n_abba` | nfet, W 2.5 L 1.0, units 1 and 2, `ABBA`, ring p | pass |
| `sweep_mirror_n_cc_unequal` | nfet, W 0.5 L 0.5, units 2 and 6, `cc`, ring p | pass |
| `sweep_mirror_p_cc` | pfet, W 0.84 L 0.5, 2 units each, `cc`, ring n | pass |
| `sweep_mirror_p_abab` | pfet, W 1.5 L 0.15, units 2 and 4, `ABAB`, ring n | pass |
| `sweep_cascode_n_abab` | nfet, W 1.0 L 0.5, 2 units each, `ABAB`, ring p | pass |
| `sweep_cascode_p_abba` | pfet, W 0.42 L 2.0, 2 units each, `ABBA`, ring n | pass |
| `sweep_crosspair_n_cc` | nfet, W 0.84 L 0.15, 2 units each, `cc`, ring p | pass |
| `sweep_crosspair_p_abab` | pfet, W 2.0 L 0.15, 2 units each, `ABAB`, ring n | pass |
| `sweep_decap_n` | nfet, W 2.5 L 2.5, 2 units of 2 fingers, ring p | pass |
| `sweep_decap_p` | pfet, W 1.0 L 1.0, 2 units of 4 fingers, ring n | pass |
| `sweep_dummy_n` | nfet, W 0.42 L 0.15, 2 leaves, ring p | PEX fails as on `dummy`, the rest pass |
| `sweep_dummy_p` | pfet, W 1.0 L 0.5, 3 leaves, ring none | pass |
| `sweep_switch_broken` | wn 0.42, wp 0.84, L 0.15, 1 dummy finger, 9 fingers a row | pass |
| `sweep_mimarray` | 3.0 um units, 4 rows of 2 columns, `cc`, 1 dummy row at each end | pass |

`sweep_dummy_n`, like `dummy`, has the substrate-tied body as its only net. `sweep_dummy_p`, whose body is its n-well, passes PEX.

| refused set | what it asks for |
|---|---|
| `sweep_mirror_n_cc_odd` | `cc` with units 1 and 3 |
| `sweep_diffpair_n_abba_odd` | `ABBA` with units 3 and 3 |
| `sweep_crosspair_n_abab_odd` | `ABAB` with units 3 and 3 |
| `sweep_cascode_p_unknown_key` | the unknown key `spacing` |
| `sweep_decap_p_wrong_ring` | a pfet decap in ring p |
| `sweep_decap_n_long_row` | a row of 31.28 um with ring none |
| `sweep_diffpair_p_off_grid` | W 0.4225 um, off the 5 nm grid |
| `sweep_mimarray_narrow` | MiM units of 2.5 um |
| `sweep_switch_open_end` | an n row that ends on a device where the params ask for a dummy finger |

`scripts/build_primitive.tcl` and `scripts/build_block.tcl` turn Magic's file locking off. With locking on, a run that loaded a leaf which another parallel run held opened it read-only, could not stretch it, and saved the cell without its devices while the build still succeeded. Under `make -j4 views` this left the reference `mirror` and `diffpair_w1` without devices, which LVS caught. `stenmag::leaf_sized` now refuses a leaf that opened read-only, and `tests/sizing.magic.tcl` marks the leaf read-only and checks that the build stops and writes no cell.
