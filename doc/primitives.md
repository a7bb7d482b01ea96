# Primitives

stenmag builds each primitive from hand-drawn sky130 leaves on a placement grid of 0.46 um by 0.34 um. A primitive is a stack of bands. Each band is one row of leaves, with its source, drain and body tracks on met1 below the leaves and its gate tracks above them. Every net has one met2 strap that joins its tracks in all bands and ends in a pin at the top edge. Rows start and end with a tap, and every device row has dummy leaves next to the taps.

We call every primitive as `stenmag::NAME cellname params subckt`, or through `stenmag::primitive NAME cellname params subckt`. The switch primitive's own proc is `stenmag::switch_row`, since a proc named `switch` would hide Tcl's `switch` inside the package. The subcircuit names the nets and lists every finger as a device of its own, without `m` or `nf`. The params say how to draw it, and both must agree on every device.

## Leaves

| leaf | use |
|---|---|
| `unit_nfet`, `unit_pfet` | one finger pair, source on both sides of a shared drain, W 0.42 um and L 0.15 um at base, stretched to size |
| `dummy_nfet`, `dummy_pfet` | the unit with source, drain and gate tied to the body |
| `switch_n`, `switch_p` | one finger whose contacts sit on the leaf edges, so that neighbours share diffusion; L stays 0.15 um |
| `tap_p`, `tap_n` | body tap at each row end |
| `ring_p`, `ring_n` with their corners and ties | guard-ring tiles of one grid step, and tie tiles of one step by two that carry the mcon to a body track |

## Parameters

| key | values | primitives |
|---|---|---|
| `device` | `nfet_01v8`, `pfet_01v8` | all but switch |
| `w`, `l` | um, above 0, at most 20 (w) and 8 (l), on the 5 nm grid | all but switch |
| `wn`, `wp`, `l` | n and p finger widths and the common length of a switch | switch |
| `units` | 1 to 64, one count or one for each device | all but switch |
| `fingers` | even, 2 to 8, per unit | diffpair, mirror, cascode, crosspair, decap |
| `pattern` | `ABBA` (one row), `ABAB` (two rows, the second reversed), `cc` (ABBA over BAAB) | diffpair, mirror, cascode, crosspair |
| `dummies` | 1 to 4 leaves at each row end | all but dummy |
| `ring` | `none`, `p` (nfet), `n` (pfet); switch takes `none` only | all |

A wrong key, a missing key or a value outside its table is refused with one error that names the primitive and the cell, and nothing is written for that cell.

## Reference instances

The sources are in `primitives/NAME/`, and `doc/diffpair.md` covers the two pairs in more depth. Pins are listed in `pins/CELL.pins` and the abstracts in `lef/CELL.lef`.

| cell | circuit | params | size |
|---|---|---|---|
| `diffpair` | input pair, `DA DB GA GB S VSS` | nfet, W 0.5 L 0.5, 4 units of 2 fingers, `cc`, ring p | 19.32 um x 8.84 um |
| `diffpair_w1` | input pair, `DA DB GA GB S VSS` | nfet, W 1.0 L 0.5, 2 units of 2 fingers, `cc`, ring p | 13.80 um x 9.52 um |
| `mirror` | 1:4 mirror, `REF OUT VSS` | nfet, W 0.5 L 1.0, units 1 and 4, `ABBA`, ring p | 28.52 um x 4.08 um |
| `cascode` | stacked pair, `D G1 G2 S VSS` | nfet, W 0.5 L 0.5, 2 units each, `ABBA`, ring p | 19.32 um x 4.76 um |
| `crosspair_n` | cross-coupled pair, `A B S VSS` | nfet, W 0.5 L 0.15, 2 units each, `ABBA`, ring p | 13.80 um x 4.76 um |
| `crosspair_p` | cross-coupled pair, `A B S VDD` | pfet, W 1.0 L 0.15, 2 units each, `ABBA`, ring n | 13.80 um x 5.10 um |
| `switch` | inverter into a transmission gate, `IN OUT EN ENB VDD VSS` | wn 0.42, wp 0.84, L 0.15, ring none | 8.28 um x 7.48 um |
| `dummy` | four dummy leaves, `VSS` | nfet, W 0.5 L 0.5, ring none | 12.88 um x 2.38 um |
| `decap` | MOS capacitor, `VDD VSS` | nfet, W 1.0 L 1.0, 4 units of 2 fingers, ring none | 23.92 um x 3.06 um |

In the switch, each row shares its diffusion from the inverter's output into the transmission gate, so that the n row reads VSS, IN, X, EN, OUT. Fingers keep the order of the subcircuit. A finger shares diffusion with the one before it when the two have a net in common, and otherwise the row leaves two free steps.

## Results

All figures come from `signoff run signoff/primitives.toml`, on layouts extracted with wire resistance and capacitance, at the five locked corners unless a row says otherwise.

| cell | check or row | result | bound |
|---|---|---|---|
| all nine | DRC (KLayout deck and Magic full rules), LVS with device sizes, LEF | pass | |
| all but `dummy` | PEX | pass | |
| `dummy` | PEX | fails, listed in `signoff/pending` | |
| `diffpair` | systematic offset | -0.50 uV at ss_hot, the worst | within 1 mV |
| `diffpair` | random offset, mean plus and minus 3 sigma of 100 samples at tt | -20.9 mV and 23.4 mV, listed in `signoff/pending` | within 20 mV |
| `diffpair_w1` | systematic offset | -1.01 uV at ff_hot, the worst | within 1 mV |
| `diffpair_w1` | random offset, as above | -17.6 mV and 15.0 mV | within 20 mV |
| `mirror` | output to reference current at 10 uA | 3.955 (ss_cold) to 4.043 (ff_hot) | 3.8 to 4.2 |
| `mirror` | time to regain 90 % of the output after 1 ms with a 4 uA reference off, ss_cold only | 13.8 ns, printed as a stretch row | 10 ns |
| `decap` | capacitance at 1 MHz | 69.6 fF (ss_hot) to 71.3 fF (ff_cold) | at least 60 fF |
| `switch` | path resistance pulling up, output at VDD/2 | 27.4 kOhm at ss_cold, the worst | at most 30 kOhm |
| `switch` | path resistance pulling down | 17.0 kOhm at ss_hot, the worst | at most 30 kOhm |

The dummy row has a single net, its body, which is also the substrate. Its wiring capacitance is therefore 0 fF, and the pex check of `signoff` fails it. `tests/extracted.test.tcl` reads the build's own extraction of the row in its place and finds four dummy leaves of two fingers with every terminal on `VSS`.

The 30 kOhm bound on the switch path comes from the column. One row's unit capacitor of 19.8 fF must settle to 0.1 LSB of a 16-LSB swing, a factor of 160, within the 3 ns settling time, which needs a time constant of 0.59 ns.

The stretch row on the mirror is the case of the column's tail at rest, and `doc/column16.md` draws the conclusions. The cascode and the cross-coupled pairs have no bench of their own yet. They are measured where the comparator uses them.

## Layout checks

`make check` runs four checks of our own on every reference instance, and all nine pass. Each check reads the saved .mag files in plain Tcl as Magic reads them. Layer aliases come from the kit's Magic technology file, nothing after the end marker counts, and a use line's folder says which file a subcell is. The checks go through the whole hierarchy, so a block's check covers its primitives.

| check | holds |
|---|---|
| `grid` | every instance origin and outline corner on the placement grid, every outline a whole number of steps, every coordinate on the 5 nm grid, and in every routed cell each wire centred on its track and each via on a crossing of its two layers' tracks |
| `centroid` | units found by their gate area and by the nets their D and G ports reach, each device's gate-area centroid within 5 nm of the centroid of all matched gate area, and a matched list of two or more devices that the units form |
| `dummies` | the leaf beside each end device of a row is a dummy of the row's device type that abuts it, and the units of a row abut each other |
| `rings` | the `stenmag_ring` property, and for p or n a closed loop of the ring's own tap diffusion round every device, with only nfets inside a p ring and pfets inside an n ring, tied from the ring's contacts to the body net's port (`VSS` for p, `VDD` for n) and to a row-end tap |

The ring's side columns hold tie tiles, two steps tall, where the body tracks cross the ring. Their mcon sits at the centre of the ring column, half a step off the li1 tracks, so it is drawn in the leaf and the routing keeps every via on a crossing.

The primitives run plants three faults in a copy of the project and catches all three. A met1 gap in `tap_p` fails DRC. A ring with one tile left out, and a ring procedure that returns at once, each fail the rings check.

## Hand checks

We compared two figures with a hand calculation. The decap's gate oxide of 8 um2 at the model's 4.148 nm and a relative permittivity of 3.9 gives 66.6 fF, and the extracted cell gives 70.5 fF at tt, the rest being overlap and wiring. The mirror's unit ratio of 4 sits within 1.1 % of every corner's figure.

## Limitations

- A switch band takes one W for all its fingers. Contacts shared by abutting leaves of different W would carry cuts that do not line up.
- The switch takes no ring, since a ring round mixed n and p rows would tie only one of the bodies.
- The unit leaf is one finger pair, so a unit holds an even number of fingers.
