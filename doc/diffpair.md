# Differential pair

The differential pair is the comparator's input pair. `stenmag::diffpair` tiles unit and dummy nfet leaves in a common-centroid pattern inside a p guard ring and routes both sides with equal track length and via count.

## Reference instance

| parameter | value |
|---|---|
| device | nfet_01v8 |
| unit | W 1.0 um as two fingers of 0.5 um, L 0.5 um |
| units per side | 4, so 2 um2 of gate per side |
| pattern | `cc`, ABBA over BAAB |
| dummies | one dummy leaf at each row end |
| ring | p, tied to `VSS` |
| cell | 19.32 um x 8.84 um, 177.89 um2 |

## Ports

| port | direction | function |
|---|---|---|
| `GA`, `GB` | input | gates |
| `DA`, `DB` | output | drains |
| `S` | inout | common source, to the tail |
| `VSS` | supply | body, ring and dummies |

Pins are on met2 at the top edge of the cell.

## Results

Figures come from `signoff run signoff/primitives.toml` on the cell extracted with wire resistance and capacitance. The `diffpair_offset` bench holds the drains at `VDD`, draws 20 uA from the common source and sweeps the differential input at a common mode of `VDD/2`.

| figure | result | bound |
|---|---|---|
| DRC, LVS with device sizes, extraction, LEF | pass | |
| systematic input offset, worst of five corners | -0.50 uV at ss_hot | within 1 mV |
| random input offset, mean plus 3 sigma, 30 samples at tt | 23.1 mV | 20 mV, missed |

The random offset misses the plan's 20 mV estimate and is listed in `signoff/pending`. `benches/finger_width.sh` runs the same bench on schematic pairs of 2 um2 per side with 30 seeds at tt. It gives the following (run outside CI):

| fingers per side | finger W/L | abs(mean) plus 3 sigma |
|---|---|---|
| 8 | 0.5/0.5 um | 23.7 mV |
| 4 | 1.0/0.5 um | 13.3 mV |
| 2 | 2.0/0.5 um | 15.4 mV |
| 1 | 4.0/0.5 um | 13.4 mV |

The schematic pair with 0.5 um fingers agrees with the extracted reference within 0.6 mV, which is a second simulation of the figure. At the same gate area, fingers of 1.0 um or wider give about 40 % less spread, so the kit's mismatch model penalises the narrow finger. The comparator's input pair should use units with fingers of at least 1.0 um.
