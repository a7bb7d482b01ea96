# Differential pair

The differential pair is the comparator's input pair. `stenmag::diffpair` tiles unit and dummy nfet leaves in a common-centroid pattern inside a p guard ring and routes both sides with equal track length and via count.

## Instances

We sign off two instances with the same gate area. `diffpair` is the reference of the plan. `diffpair_w1` draws the same 2 um2 per side in fingers of 1.0 um, which match better in the kit's model.

| parameter | `diffpair` | `diffpair_w1` |
|---|---|---|
| device | nfet_01v8 | nfet_01v8 |
| unit | W 1.0 um as two fingers of 0.5 um, L 0.5 um | W 2.0 um as two fingers of 1.0 um, L 0.5 um |
| units per side | 4 | 2 |
| gate area per side | 2 um2 | 2 um2 |
| pattern | `cc`, ABBA over BAAB | `cc`, AB over BA |
| dummies | one leaf at each row end | one leaf at each row end |
| ring | p, tied to `VSS` | p, tied to `VSS` |
| cell | 19.32 um x 8.84 um | 13.80 um x 9.52 um |

## Ports

| port | direction | function |
|---|---|---|
| `GA`, `GB` | input | gates |
| `DA`, `DB` | output | drains |
| `S` | inout | common source, to the tail |
| `VSS` | supply | body, ring and dummies |

Pins are on met2 at the top edge of the cell.

## Results

The `diffpair_offset` bench holds the drains at `VDD`, draws 20 uA from each common source and sweeps the differential input at a common mode of `VDD/2`. The random rows take 100 fixed-seed mismatch samples at tt and judge the mean plus and minus 3 sigma.

Both instances pass DRC, LVS with device sizes, extraction and LEF. The Results of the Primitives note give their offset figures. `diffpair_w1` meets the random offset row. The reference misses the plan's Pelgrom estimate of 20 mV and stays in `signoff/pending`. The comparator's input pair should use fingers of at least 1.0 um, as `diffpair_w1` does.

## Sample count

With 30 samples the random rows judged a sigma estimate that is good to about 13 %, or 2.6 mV on this bound. The reference then gave -18.7 mV and 23.1 mV, and `diffpair_w1` gave -21.5 mV and 16.7 mV. A run of 300 samples with `signoff sim` (outside CI) gives a sigma of 7.03 mV for the reference and 5.18 mV for `diffpair_w1`. We therefore judge both rows on 100 samples. The locked offset row of the column takes 30 samples, so the comparator needs margin for the same sampling error.

## Finger width

`benches/finger_width.sh` runs the same circuit on schematic pairs of 2 um2 per side at tt. With 100 seeds (`bash benches/finger_width.sh 100`, outside CI) it gives:

| fingers per side | finger W/L | sigma | abs(mean) plus 3 sigma |
|---|---|---|---|
| 8 | 0.5/0.5 um | 6.92 mV | 21.9 mV |
| 4 | 1.0/0.5 um | 4.59 mV | 14.5 mV |
| 2 | 2.0/0.5 um | 4.11 mV | 13.2 mV |
| 1 | 4.0/0.5 um | 3.69 mV | 11.7 mV |

The schematic sigma with 0.5 um fingers lies within 2 % of the extracted reference's 300-sample figure, a second simulation of that figure. With 1.0 um fingers the extracted pair's sigma is 13 % above the schematic's. At equal area the kit's model gives the 0.5 um finger about 50 % more spread than the 1.0 um finger, far beyond the Pelgrom area law.
