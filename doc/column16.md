# 16-row CIM column

Of the column's cells the comparator, `strongarm`, the cap array, `cap_array`, the row, `cim_row` with its mirrored variant, and the `EN` driver, `en_driver`, are built so far. `doc/strongarm.md` describes the comparator, and the row, the `EN` driver and the cap array are described below. This note holds the rules that the column's cells and benches must follow beyond the plan, so that they are in place when the column is drawn. Each rule has a project row in `signoff/column16.toml` that stays in `signoff/pending` until it is measured.

## Design

The column follows the plan. Sixteen `cim_row` cells drive the bottom plates of their `TOP` and `REF` units, a StrongARM comparator decides `TOP` against `REF` on the rising edge of `EVAL`, and an SR latch holds `OUT`. The tail mirror's reference branch runs from `VDD` whenever `PD` is low, so the tail gate holds its bias between evaluations.

The column decides with two or three `TH` bits set (m = 2 or 3). With none or one set the comparator makes no decision at any corner, and `OUT` keeps its last value.

## Row

`cim_row` stores one weight and drives the bottom plates of the `TOP` and `REF` units above it. Its schematic is `blocks/column16/cim_row.spice`, written apart from the layout. A 6T latch, `latch6t`, holds the weight on `W` and `WB`, and `cim_drive` passes the input wordline `IN` onto `BP` and the `EN` line onto `BPR`. The row has no buffer of its own. `IN` is the array's wordline, driven by the row driver outside the column, and one `EN` driver at the foot of the stack drives the `EN` line of all sixteen rows.

| part | devices | W/L (um) |
|---|---|---|
| access devices, `WBL` to `W` and `WB` to `WBLB`, gated by `WWL` | 2 n | 0.42/0.3 |
| latch pull-downs | 2 n | 0.42/0.15 |
| latch pull-ups | 2 p | 0.42/0.15 |
| gate pairs from `IN` to `BP` and from `EN` to `BPR` | 2 n, 2 p | 0.42/0.15 n, 0.84/0.15 p |
| pull-down pairs holding `BP` and `BPR` at `VSS` | 2 n, 2 p | 0.42/0.15 n, 0.84/0.15 p |
| off devices at the row ends, on `IN` and `EN` | 2 n, 2 p | 0.42/0.15 n, 0.84/0.15 p |

In a read with both bitlines at `VDD` each pull-down has twice the W/L of the access device it fights, and in a write the access device pulls a node against a p pull-up only.

| port | direction | function |
|---|---|---|
| `WWL` | input | high joins the latch to the bitlines, for a write or a read |
| `WBL`, `WBLB` | inout | bitlines of `W` and `WB` |
| `IN` | input | the row's input wordline, which carries the plate's charge, one unit and its gate pair where `W` is 1 |
| `EN` | input | the `EN` line from the column's `EN` driver |
| `TH`, `THB` | input | the threshold bit of the row's reference group, and its inverse |
| `BP` | output | bottom plate of the row's `TOP` unit, `IN` when `W` is 1 and `VSS` when it is 0 |
| `BPR` | output | bottom plate of the row's `REF` unit, the `EN` line when `TH` is 1 and `VSS` when it is 0 |
| `W`, `WB` | output | the latch's storage nodes, pins so that a bench can force them |
| `VDD`, `VSS` | supply | 1.8 V nominal |

### Operation

The latch holds its weight with `WWL` low and both bitlines at `VDD`. A write drives `WBL` low to store 0 or `WBLB` low to store 1 and raises `WWL` for the write pulse. A read precharges both bitlines to `VDD`, lets them float and raises `WWL` for the read time, and the side that holds 0 discharges its bitline. At the wordline edge `IN` rises and `BP` follows it through the transmission gate that `W` opens, and `EN` rises and `BPR` follows it where `TH` is 1.

### Layout

The row is 20 by 19 placement steps, 9.2 um by 6.46 um. The latch leaf takes the left nine columns and carries the row's taps under both rails. The gate pairs and pull-down pairs are one n and one p diffusion row of the `switch` primitive from column 11, each of six one-pitch fingers with an off dummy at both ends. Each row runs `IN`, `BP`, `VSS`, `BPR`, `EN` along its diffusion, so `BP` lies on column 13 and `BPR` on column 15, under the units' pads, and the n and p rows meet straight across on li1 at `IN`, `VSS` and `EN`. They stand in a subcell of their own. The routing is a fixed list of contacts, met1 runs and met2 straps on tracks in `blocks/column16/cim_row.tcl`, which checks that the switch rows put every net where the list expects it.

`WBL`, `WBLB`, `EN`, `TH` and `THB` cross the row straight on met2 at columns 2, 6, 17, 7 and 14. `WWL` and `IN` come in on met1 at the left edge, the plates leave on met2 under the units' pads, and `VDD` and `VSS` run on met1 along the top and bottom edges. Columns 1, 3, 4, 8, 9, 16, 18 and 19 hold no met2 of the row's own, for the other three groups' `TH` and `THB` lines. The rails lie on the row's edges, so that the column can stack every other row upside down and share each rail.

Since the rails and their contacts stand half outside the boundary, the drawn extent of either row is 9.2 um by 6.69 um, 61.55 um2, and the area figure of sign-off, which reads the drawn extent, misses the row's goal. A row takes its boundary in the column, because the rows above and below share those halves. `checks/footprint.tcl`, run by `make check` on both rows, holds the boundary to the row's area goal in `signoff/column16.toml` and fails any shape that crosses the left or right edge, or crosses the top or bottom edge where the row's own shapes of its layer do not mirror the part outside. A flipped neighbour's copy of that part then lies on the row's own metal. The check judges each row against itself, so a plain row under a mirrored one relies on both having the same edges, and every shape within 0.2 um of either edge is the same in both rows.

`cim_row_mirror` is the row for rows 4 to 11, under a `REF` unit on the left and a `TOP` unit on the right. Every pin but the plates keeps its place. In the plain row `BPR` meets its pad on column 15 and `BP` crosses to column 5. In the mirrored row `BP` meets the `TOP` unit's pad on column 13 and `BPR` crosses to column 5.

### Timing

The datasheet gives the row's wordline pulses as below, and the row's benches apply them.

| parameter | value | benches |
|---|---|---|
| write pulse, `WWL` high from its rising to its falling 50 % point | 2 ns | `write`, `drive` |
| read time, `WWL` high from its rising to its falling 50 % point | 2 ns | `read` |

### Benches

The `snm`, `write` and `read` benches instantiate one row, and the `drive` bench sixteen rows, rows 4 to 11 mirrored, on the `EN` driver and a seventeenth row alone. Sign-off runs them on the extracted cells. Every column bench drives each `IN` from a pulse source through 2 kOhm with 100 ps edges, standing for the array's row driver, and the benches where `IN` stays low hold it low through the same 2 kOhm.

| bench | what it applies | figures |
|---|---|---|
| `snm` | `WWL` low and both bitlines at `VDD`, a dc sweep of `W` reading `WB` and then of `WB` reading `W`, on the one latch, and the same two curves swept along the rotated axis | `hold_snm_mv` by rotated axes, `snm_square_mv` and `snm_method_difference_mv` from `scripts/snm_square.py` |
| `write` | from a forced `W` = 1 a write of 0 and then of 1, and from a forced `W` = 0 a write of 1 and then of 0, each bitline driven through 1 kOhm | `failed_writes` |
| `read` | reads of a stored 0 and a stored 1 from precharged, floating bitlines | `read_flips`, `bitline_split_mv` |
| `drive` | a write of `W` = 1 with `TH` = 1 and then of `W` = 0 with `TH` = 0 into every row, each followed by every `IN` and the column's `EN` rising, with 19.8 fF for the unit and 1 fF of wiring on each plate | `settle_error_lsb`, the worst row of each plate, and `row_energy_fj`, `en_driver_energy_fj` and `en_driver_units_energy_fj` |

In the `write` and `read` benches every bitline carries 24 fF for the other 15 rows, which `benches/write.sp` estimates from the access device's drain and a met2 bitline over the 6.46 um pitch. The `drive` bench writes its seventeen rows at once from bitline drivers of 100 Ohm, since seventeen latches pull against a 1 kOhm driver by more than a write can take. A write or read is judged 2 ns after `WWL` falls and fails when `W` or `WB` is more than 10 % of `VDD` from its rail.

The `drive` bench reads each plate 3 ns after the edge and takes its value 15 ns after it as final. The `TOP` path is `IN` through its 2 kOhm and the row's gate pair onto one unit, and the `REF` path the `EN` pin through the extracted `en_driver` and sixteen rows' gate pairs onto their units. It counts each row's error dV as if all sixteen rows of a plate erred alike. Such an error moves the plate by 16 dV Cu / (16 Cu + Cp), and 1 LSB is VDD Cu / (16 Cu + Cp), so the error is 16 dV / VDD in LSB, whatever Cp is.

The `snm` deck computes the hold SNM by Seevinck's rotated axes. In axes turned by 45 degrees, u = (W - WB) / sqrt(2) and v = (W + WB) / sqrt(2), the largest distance in v between the two curves in each lobe is the diagonal of that lobe's largest square. The deck sweeps u itself, forcing `W` to `WB` + sqrt(2) u for one curve and `WB` to `W` - sqrt(2) u for the other, so that both curves are solved at the same u and the distance is a difference of two vectors. A sweep at 10 mV of `W` - `WB` finds each lobe's widest point, and a sweep at 1 mV over two of those steps either side of it reads the distance there, so a corner of either curve on whole millivolts falls on a point. A lobe whose distance had two peaks within that resolution could be read up to a coarse step's slope low, which a smooth butterfly does not show. `scripts/snm_square.py` reads the deck's plain sweeps of `W` and of `WB` and searches a 0.5 mV grid for the largest square of grid points that lies wholly between the curves in each lobe, without rotating. Since it checks every point of a square, it does not assume where the square touches the curves. Its grid sets its resolution, so it reads up to one grid step low. `tests/snm_square.test.tcl` tests the script on a hand case of straight-line inverters with lobes of 410 mV and 310 mV, and `tests/row_benches.test.tcl` runs all four decks on stand-in rows whose figures follow by hand, that case among them.

### Results

All figures come from `signoff run signoff/column16.toml` on the extracted rows, with 19.02 fF of wiring in `cim_row` and 19.15 fF in `cim_row_mirror`, and the extracted `en_driver`, on commit dd28559. Each corner runs the same 30 fixed-seed mismatch samples. The one-row benches run on `cim_row`, and the mirrored row differs from it only in the wiring of its plates.

| row | figure | corners | result | bound |
|---|---|---|---|---|
| `hold_snm` | least hold SNM by rotated axes | all five | 591.4 mV at ss_hot | at least 300 mV |
| `snm_methods` | square search minus rotated axes | tt | -0.5 mV to 0 mV | within 5 mV |
| `write` | failed writes | ss_cold, ff_hot | 0 in every sample | 0 |
| `read_keep` | reads that flip the cell | ff_cold, ss_hot | 0 in every sample | 0 |
| `read_split` | least bitline split | ff_cold, ss_hot | 1628.5 mV at ss_hot | at least 100 mV |
| `drive_settle` | worst plate error 3 ns after the edge | ss_cold, ss_hot | 0.039 LSB at ss_cold, `REF` | at most 0.1 LSB |
| `row_energy` | energy of one row a cycle, both plates switching | tt | 141.3 fJ | stretch |

The worst `TOP` plate erred by 0.0002 LSB at ss_cold and the worst `REF` plate by 0.039 LSB, and 0.0001 LSB and 0.022 LSB at ss_hot. The hold SNM over the 30 samples of each corner is below.

| corner | least | mean |
|---|---|---|
| tt | 636.8 mV | 727.6 mV |
| ss_cold | 615.7 mV | 705.1 mV |
| ss_hot | 591.4 mV | 663.9 mV |
| ff_cold | 671.6 mV | 774.3 mV |
| ff_hot | 597.6 mV | 689.0 mV |

Every read discharges the bitline of the 0 side fully within the read time, so the split is close to `VDD` at both corners. At ff_cold the low bitline reads -26 mV and the high one 1.982 V at the falling `WWL` edge, which the wordline couples into both bitlines.

### Energy

The row draws its plates' charge from `IN` and from the `EN` line, and nothing from `VDD` but leakage. In the `drive` bench at tt a row with `W` = 1 and `TH` = 1, both plates on 20.8 fF and its `EN` driven like `IN` through 2 kOhm, takes 141.3 fJ a cycle: 73.8 fJ from `IN`, 67.5 fJ from `EN` and -0.02 fJ from `VDD`. The row of the buffered design took 205.9 fJ from `VDD` with 20 fF on each plate, 76.4 fJ of it with the plates unloaded, of which 46.7 fJ went into its two buffers.

We compared the figure once with a hand sum of C VDD^2 over the row's switched nodes, the plates with their units and the two inputs, with the wiring capacitance to the static nets from the extracted `cim_row`. The junctions of the gate pairs are left out.

| node | unit and bench wiring | extracted wiring | C VDD^2 at 1.8 V |
|---|---|---|---|
| `BP` with `IN` | 20.8 fF | 2.58 fF and 1.88 fF | 81.8 fJ |
| `BPR` with `EN` | 20.8 fF | 1.07 fF and 0.99 fF | 74.1 fJ |

The sum is 155.9 fJ, and the simulated cycle 9 % below it, 73.8 fJ against 81.8 fJ on the `IN` side and 67.5 fJ against 74.1 fJ on the `EN` side. A hand sum counts every charge as moved by a step. The bench's 100 ps edges drive the plates through 2 kOhm and the gate pair, so on the falling edge the sources take back part of the charge while their voltage is still up.

`tests/row_benches.test.tcl` runs the `drive` deck on stand-in rows whose plates charge from their own supply and whose `IN` and `EN` carry resistive loads, so that each share of the row and of the `EN` driver follows by hand. It also expects ngspice to stop on a stand-in without the `EN` driver or with one left open.

## EN driver

`en_driver` drives the `EN` line from the column's `EN` pin, so that the `REF` unit of every row where `TH` is 1 charges as the `TOP` units do. Its schematic is `blocks/column16/en_driver.spice` and its generator `blocks/column16/en_driver.tcl`. Two inverters share one n and one p diffusion row of the `switch` primitive, the first of one finger and the second of ten, each finger 0.42/0.15 n and 1.68/0.15 p, with an off dummy at each row end. The cell is 7.36 um by 8.84 um, within the row's 9.2 um.

| port | direction | function |
|---|---|---|
| `EN` | input | the column's `EN` pin |
| `LINE` | output | the `EN` line, to every row's `EN` |
| `VDD`, `VSS` | supply | 1.8 V nominal |

The line carries sixteen units with their gate pairs and wiring, about 350 fF when every `TH` is 1. The p fingers set the settling, since near `VDD` only the gate pair's pfet and the driver's pfets conduct. Second stages of eight fingers at 0.84 um p and 1.26 um p left the `REF` plates 0.74 LSB and 0.19 LSB from final 3 ns after the edge at ss_cold, eight at 1.68 um 0.070 LSB and ten 0.039 LSB. We kept ten for the margin that the column's longer wiring will take.

| figure | corner | result |
|---|---|---|
| worst `REF` plate error 3 ns after the edge, sixteen rows | ss_cold | 0.039 LSB |
| the same | ss_hot | 0.022 LSB |
| energy a cycle with `TH` = 0, the driver, the line and the gate pairs (`en_driver_energy`) | tt | 327.9 fJ |
| energy a cycle with every `TH` = 1, sixteen `REF` units as well (`en_driver_units_energy`) | tt | 1582.3 fJ |

The units' share, the 1254.4 fJ between the two energy figures, compares with a hand sum of 16 x (20.8 fF + 1.07 fF of extracted `BPR` wiring) x (1.8 V)^2 = 1133.6 fJ, which leaves out the junctions of the gate pairs on `BPR` and reads 10 % low.

The plan's budget gives the `EN` line and its driver 0.15 pJ, and the driver takes twice that. Its 327.9 fJ are 101 fF switched at 1.8 V, of which the extraction gives 15.8 fF to the sixteen rows' `EN` wiring. The rest is the gate pairs' junctions and the driver's own gates and drains, which its settling needs. With today's cells the column already exceeds the specification's 1.5 pJ.

## Cap array

`cap_array` is a `mimarray` of 16 rows of two 3.0 um units at the column's 6.46 um row pitch, with a dummy row at each end. Row i holds `TOP` unit `TOP_R<i>` and the unit of its reference group, and reference group j takes rows j, 7 - j, 8 + j and 15 - j, two of them in each column. Each unit's bottom plate is a pin, which the row below will drive. The plan mirrors the odd rows, and with this map rows 4 to 11 take the mirrored row instead.

| rows | `TOP` | `REF` |
|---|---|---|
| 0 to 3, 12 to 15 | left | right |
| 4 to 11 | right | left |

Each unit's bottom plate comes down through a pad on met2 to the strap of the row below that carries its plate. The plain row carries both plates under the units' centre columns, 5 and 15. The mirrored row carries `BP` on column 13, so the `TOP` units of rows 4 to 11 take the leaf whose pad stands three steps into the unit.

Every row holds one unit of each plate, so a gradient along y alone leaves `TOP` and `REF` equal, and each plate has eight units in each column, so a gradient along x alone does too. With the outer rows on one side and the inner rows on the other, a gradient along the product of x and y cancels as well, which the alternating map of the plan does not do. Each plate changes column in two gaps only, where the plan's map needs fifteen.

### Results

All figures come from `signoff run signoff/column16.toml` on the extracted array. The unit's own figures are those of `mimarray` in `doc/primitives.md`. The array has no supply, so a corner moves only the MiM caps, and the extracted wiring is the same at every corner.

| row | figure | corner | result | bound |
|---|---|---|---|---|
| `top_parasitic` | Cp of `TOP` | all five | 8.01 fF | at most 14 fF |
| `ref_parasitic` | Cp of `REF` | all five | 7.98 fF | at most 14 fF |
| `plate_match` | `TOP` total against `REF` total | all five | 0.009 % to 0.012 % | within 0.5 % |
| `inl_reference_match` | bench against `scripts/inl_reference.py` | tt | 0.0000 LSB | at most 0.1 LSB |

`cap_transfer` drives the extracted array's bottom plates from ideal sources, 0 to 16 rows at once, and prints `V(TOP)` for each k. `scripts/inl_reference.py` reads the same extracted netlist and computes `V(TOP)` by charge conservation from the kit's unit model and the extracted capacitances. The two agree to within the 0.005 mV that ngspice prints. On the netlist of that run the script gives a full-scale `V(TOP)` of 1757.0 mV at tt, a gain error of -2.4 %, and an INL of the array alone of 0.008 LSB. At cap low and 1.98 V the gain error is -2.8 %. That leaves room within the 5 % of the `gain_error` row for the rows' wiring and switches, but not for the comparator's gate, as finding D6 of the design review shows.

### Layouts tried

We measured Cp and the plate match with `signoff sim` of the `cap_array` bench at tt on three layouts.

| layout | Cp of `TOP` | Cp of `REF` | `TOP` against `REF` |
|---|---|---|---|
| plan's alternating map, `REF` always on the met3 crossing, met4 over the whole unit | 15.95 fF | 19.69 fF | -1.58 % |
| plan's alternating map, crossings shared in turn, met4 on the track and contact only | 15.16 fF | 15.28 fF | -0.06 % |
| the map above, crossings shared in turn, met4 on the track and contact only | 8.01 fF | 7.98 fF | 0.012 % |

In the alternating map the two plates cross in each of the fifteen gaps, and each crossing couples about 0.6 fF of `TOP` to `REF`. The map above keeps two crossings and meets the 14 fF rows with room for the row's wiring.

## Tail mirror at rest

An earlier plan fed the reference branch only while `EVAL` was high. With `EVAL` low the diode device then lets the mirror gate drift down at a rate that depends on how long the column idles, so the first evaluation after an idle spell starts slower than any timed one.

We ran the `mirror_idle` bench of the primitives run on the extracted 1:4 `mirror` at ss_cold, with a 4 uA reference switched by `EVAL` and 40 fF on the gate. At rest the gate sits at 0.82 V. The bench confirms the case of the second review.

| state before `EVAL` rises | gate drop | time to regain 90 % of the output current |
|---|---|---|
| 5.5 ns with `EVAL` low | 0.11 V | 4.4 ns |
| 1 ms with `EVAL` low | 0.55 V | 13.8 ns |
| 5.5 ns with the gate pulled to `VSS` | 0.82 V | 18.3 ns |

As a hand check, 4 uA must bring about 80 fF (the 40 fF load and some 40 fF of gate) up by 0.82 V, which takes 16 ns.

The suggested NMOS pull-down to `VSS` gives every evaluation the same start, but the slowest one, 18.3 ns against the 10 ns wordline-to-decision limit. The plan therefore keeps the reference branch on whenever `PD` is low. The gate then holds its bias through any idle spell, the reference current is counted in the energy, and `PD` turns it off in standby. The `mac` deck times one evaluation that follows 1 us with `EVAL` low against the 10 ns limit (`idle_decision_time`, at ss_cold and ss_hot), and the comparator's own bench times it after 1 us and 1 ms (`idle_delay`).

In the built comparator the tail gate holds, but the common source `S` floats while `EVAL` is low and the input pair charges it towards a threshold below the common mode, further the longer the column idles. On the schematic with a weaker tail this made the decision after 1 ms 12 % to 16 % slower than a primed one. The built tail, a 1:31 mirror by width with a six-finger `EVAL` switch, discharges `S` fast enough that the extracted comparator stays within 3 % of its primed delay.

## Benches

| row | bench | what it adds to the plan |
|---|---|---|
| `weight_decisions` | `mac` | k = 4m - 1 and 4m + 1 evaluated a second time with every `IN` high and the weights setting k, at m = 2 and 3, counting wrong decisions |
| `weight_transfer` | `mac` | `V(TOP)` of those evaluations against `V(TOP)` of the input-driven sweep at the same k, within 0.1 LSB |
| `idle_decision_time` | `mac` | the evaluation after 1 us idle, timed as above |
| `offset_m3` | `offset` | the bisection repeated at the m = 3 common mode for every sample, beside the m = 2 figure of the locked `offset` row |

The weight-driven cases are needed because the input-driven sweep reaches k = 16 only with every weight at 1, so a row with a weight of 0 and a high input is never judged there. A `TOP` unit whose `VSS` path never turns on leaves its bottom plate floating, and only such a case shows it.

Offset at m = 3 is needed because its common mode (1.49 V at ff_hot) takes the input pair out of saturation earlier in the decision than at m = 2, so that latch and load mismatch weigh more at the input.
