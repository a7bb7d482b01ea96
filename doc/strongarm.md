# StrongARM comparator

## Design

The `strongarm` cell decides the column's `TOP` node against its `REF` node on the rising edge of `EVAL`, and an SR latch of two NAND gates holds the result on `OUT`. The schematic is `blocks/column16/strongarm.spice`.

| part | primitive | devices | W/L (um) |
|---|---|---|---|
| input pair | `sa_pair`, `diffpair`, `cc` | 4 a side | 2.0/0.5 |
| n cross pair | `sa_ncross`, `crosspair`, `ABBA` | 4 a side | 1.0/0.15 |
| p cross pair | `sa_pcross`, `crosspair`, `ABBA` | 4 a side | 1.0/0.15 |
| tail mirror | `sa_tail`, `mirror`, `ABBA` | 2 in the diode, 8 in the output | 0.5/0.5 and 3.9/0.5 |
| `EVAL` switch in series with the tail | `sa_switch`, n row | 6 | 0.84/0.15 |
| precharge of `P`, `Q`, `XN`, `XP` | `sa_switch`, p row | 4 | 0.42/0.15 |
| tail reference, in series, gated by `PD` | `sa_switch`, p row | 6 | 0.42/0.15 |
| SR latch of two NAND2 | `sa_latch`, `switch` | 4 n and 4 p | 0.42/0.15 |

The mirror takes one W for each device, so that the tail carries 31 times the reference current in one row of five units. The output units are 3.4 um wider than the diode's, ten placement steps, so the diode rises by five steps and all gates centre on one line. The tail gate then sits near 0.8 V, and the tail and its `EVAL` switch are wide enough that the decision meets 2 ns at ss_cold at `VDD`/2 after extraction. Each switch row also holds its off end fingers, which the table leaves out.

## Ports

| port | direction | function |
|---|---|---|
| `INP` | input | the column's `TOP` node |
| `INN` | input | the column's `REF` node |
| `EVAL` | input | high evaluates, low precharges |
| `PD` | input | high turns the tail reference off |
| `OUT` | output | 1 when `INP` is above `INN`, held between evaluations |
| `VDD`, `VSS` | supply | 1.8 V nominal |

## Operation

While `EVAL` is low, the precharge devices hold `P`, `Q`, `XN` and `XP` at `VDD` and the SR latch holds `OUT`. The reference branch runs whenever `PD` is low, so the tail gate keeps its bias between evaluations.

When `EVAL` rises, the tail discharges the common source `S`, and the input pair discharges `P` and `Q` at rates set by `INP` and `INN`. The cross pairs regenerate the difference until one of `XN` and `XP` reaches `VSS`. `XN` falling sets `OUT` to 1, and `XP` falling clears it.

The comparator decides at the column's m = 2 and m = 3 common modes. At the m = 1 common mode, about 0.23 `VDD`, the input pair is off, and no decision is made at any corner, so `OUT` keeps its last value.

With `PD` high the reference branch is off and the tail gate drifts down to where the leakage into it balances its own diode, 0.19 V at tt. After `PD` falls the tail gate takes longer than one evaluation to regain its bias, so the first decision after standby is lost or slow and must be discarded. The next one is normal.

## Layout

`blocks/column16/strongarm.tcl` builds the six primitives from their subcircuits in `blocks/column16/strongarm.spice`, and `stenmag::block` places them in four rows and routes their nets over the cells on met3 and met4. Each net has one met4 trunk and one met3 branch to each pin's met2 strap.

| row | cells |
|---|---|
| top | `sa_latch` |
| third | `sa_ncross`, `sa_pcross` |
| second | `sa_pair`, `sa_switch` |
| bottom | `sa_tail` |

The block draws no ring of its own. The plan asks for one p ring round the comparator, but the ring check holds a p ring to nfets only, and the cross pair, the precharge and the latch are pfets. Every primitive row ends in its own tap, which ties its body within 15 um.

## Benches

The `strongarm` bench (`benches/strongarm.sp`) drives the inputs from ideal sources at 97 mV apart about `VDD`/2, above the column's m = 2 common mode of about 0.45 `VDD`, and times `OUT` rising only. 97 mV is 1 LSB at 1.62 V. At the m = 2 common mode the decision is slower, and it misses 2 ns at ss_cold. Each cycle holds `EVAL` low for 5.5 ns and high for 6.5 ns, and the inputs move 3 ns before `EVAL` rises. Every timed evaluation decides `OUT` rising and follows a priming evaluation that decided it falling.

| step | `EVAL` rises | inputs | figures |
|---|---|---|---|
| priming | 5.5 ns | `INP` below `INN` | |
| timed | 17.5 ns | `INP` above `INN` | `delay_ns`, the energy |
| priming | 29.5 ns | `INP` below `INN` | |
| timed, after 1 us with `EVAL` low | 1036 ns | `INP` above `INN` | `delay_idle_us_ns` |
| priming | 1048 ns | `INP` below `INN` | |
| timed, after 1 ms with `EVAL` low | 1.0010545 ms | `INP` above `INN` | `delay_idle_ms_ns` |
| standby, `PD` high from 1.001061 ms | | static | `standby_na` |

- A delay runs from `EVAL` at 50 % to `OUT` at 50 %. `idle_ratio_pct` is the slower of the two idle delays against the primed one.
- A timed decision counts only if `OUT` lies within 10 % of `VSS` just before its `EVAL` edge. Otherwise the deck prints no delay for it, and its row fails for want of a value. The deck prints the level as `out_primed_pct`, `out_idle_us_pct` and `out_idle_ms_pct`. With `prime = 0` it leaves out every priming evaluation, and `tests/strongarm.test.tcl` checks that no delay is then printed.
- The energy is taken over the 12 ns from the `EVAL` fall that ends the priming evaluation to the fall that ends the timed one. Each source counts with the sign of the energy it delivers, and the deck prints the shares `energy_vdd_fj`, `energy_inputs_fj` and `energy_eval_fj` beside the sum `energy_fj`. `VSS` and `PD` sit at 0 V through the cycle and deliver nothing.
- `reference_ua` is the supply current after 1 ms with `EVAL` low, which is the reference branch.
- `standby_na` is read 1 ms after `PD` rises. The tail gate reads the same after 1 ms and 2 ms at ss_cold, the slowest corner, and the reading agrees with a DC operating point within 0.1 %.

One transient of about 6 s covers all of it. The idle spells pass in steps of up to 1 us, and sources that drive nothing place time points 10 ps to 50 ps apart through every evaluation and the precharge after it. Without them the steps grown during the idle spells rang through the decisions. The 1 us delay read 9 % short, and in 47 of 120 mismatch samples a priming evaluation left `OUT` where it was. With them, the primed and 1 us delays lie within 0.2 % of a run with steps of at most 5 ps, and the 1 ms delay does not move when the idle steps are cut to 10 ns.

The `offset` bench finds the trip point by bisection over +-150 mV in ten halvings, at the m = 2 and the m = 3 common modes and at m = 2 with a known 60 mV in series with `INP`, and runs each search once after a decision of 1 and once after a decision of 0. Each step is two evaluations in the column's rhythm, each after `EVAL` has been low for 5.5 ns. The priming one holds the inputs on their sources at +150 mV or -150 mV and forces the wanted decision. For the test one, `RST` charges the floating inputs to the step's level until 3.5 ns before `EVAL` rises. An evaluation ends once one of `XN` and `XP` has fallen within 10 % of `VSS` with the other above `VDD`/2, and `OUT` is read 0.4 ns later, or 4.8 ns after `EVAL` at the latest. All six searches are one transient, which the control block stops at every edge and reading, and whose sources it sets between stops.

| figure | what it is |
|---|---|
| `offset_after_1_mv`, `offset_after_0_mv` | the trip point at m = 2 after a decision of 1 and of 0 |
| `offset_m3_after_1_mv`, `offset_m3_after_0_mv` | the same at m = 3 |
| `known_shift_after_1_mv`, `known_shift_after_0_mv` | the trip point at m = 2 less that with 60 mV in series with `INP`, under each history |
| `offset_mv`, `offset_m3_mv` | the history farther from zero, which the `offset` and `offset_m3` rows take over the samples |
| `known_shift_mv` | the history farther from 60 mV |
| `trip_worst_mv` | the farthest of the four trip points from zero, which the `offset_systematic` row holds on the nominal netlist |

The time step is left to the truncation error with trtol = 1 and at most 200 ps. On the nominal netlist and one mismatch draw at tt, every trip point read within one halving, 0.29 mV, of a run with steps of at most 10 ps, and each known shift, the difference of two searches, within two. trtol = 3 and 7 moved some trip points by up to 2 mV. `tests/offset_bench.test.tcl` runs the deck on stand-in comparators whose trip points follow by hand: one with no history, two whose trip point moves by 1.5 mV with the last decision so that each history is the worse in turn, and ones that decide late, never, or with both X nodes falling first.

A bench that starts each step from the operating point reads another figure. An evaluation leaves the common source `S` near `VSS`, and `S` recovers only through the input pair's subthreshold current, to 0.37 V 4.5 ns after `EVAL` falls against 0.69 V at the operating point. We probed this on the nominal extracted netlist at tt, outside sign-off, with 14 halvings a search and one history.

| state before the test evaluation | trip point at m = 2 | at m = 3 |
|---|---|---|
| operating point | -4.42 mV | -8.01 mV |
| an evaluation at +150 mV, `EVAL` low for 4.5 ns | -3.52 mV | -4.68 mV |
| the same, `EVAL` low for 53 ns | -3.52 mV | -7.04 mV |
| the same, `EVAL` low for 203 ns | -4.11 mV | -7.04 mV |

With 10 halvings, holding `S` at 0.37 V in the operating point alone moved the figures from -4.54 mV and -8.06 mV to -3.96 mV and -7.47 mV.

The `symmetry` bench runs `scripts/symmetry.py` on the extracted netlist. It sums the wiring capacitance of `INP`, `INN`, `P`, `Q`, `XN` and `XP` and the couplings `INP`-`XN`, `INN`-`XP`, `INP`-`P` and `INN`-`Q`, and prints for each matched pair its difference over 2 % of the larger or 0.2 fF, whichever is larger. The `wiring_symmetry` row holds the worst of these to 1. `tests/symmetry.test.tcl` holds the script to stand-in extractions just inside and just past each bound, in both orders. On the extraction of the CI run of commit 074e62e at tt, ngspice ac analyses of the same wiring resistors and capacitors, at 1 MHz with every other net grounded, gave 6.3413 fF on `INP`, 1.4822 fF from `INN` to `XP` and 0.1694 fF from `INP` to `XN`, as the script printed. This probe ran outside sign-off and is not committed.

## Results

From `signoff run signoff/column16.toml` on commit b11e5ce, on the extracted layout, each row at its own corners. An offset figure is the worse of the mean plus and minus 3 sigma over 30 fixed-seed samples, each sample taken under its worse decision history.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `offset`, m = 2 (mV) | within 30 | -15.7 | -16.0 | | | -16.6 |
| `offset_m3`, m = 3 (mV) | within 30 | -25.5 | -22.1 | | | -28.9 |
| `offset_systematic` (mV) | within 1.5 | -7.18 | | | | |
| `known_shift` (mV) | 59 to 61 | 60.35 | 59.47 | 60.06 | 59.18 | 60.35 |
| `wiring_symmetry` | at most 1 | 6.56 | | | | |
| `decision_delay` (ns) | at most 2 | | 1.929 | 1.408 | | |
| `idle_delay` (%) | at most 110 | | 101.4 | 102.6 | | |
| `comparator_energy` (fJ) | at most 250, goal 150 | 509.9 | | | | |
| `standby_current` (nA) | stretch | 0.125 | | | | 25.3 |
| `strongarm.area_um2` | goal, at most 300 | 752.9 | | | | |

The comparator is 26.68 um wide against the row's 9.2 um. `offset_systematic`, `wiring_symmetry`, `comparator_energy` and the area and energy goals are missed and stand in `signoff/pending`. The `offset_double_w` fault draws the `INP` device at 4.04 um, double W rounded up to a width whose gates the dense row can centre on the other device's. It moves the offset to -62.1 mV at ff_hot and fails the `offset` row.

- The offset carries a systematic part, -3.96 mV after a decision of 1 and -2.49 mV after 0 at m = 2 on the nominal netlist at tt, and -7.18 mV and -4.25 mV at m = 3, which the schematic does not show. The router lays the two nets of each differential pair apart, and the extraction gives `INN` 1.48 fF to `XP` against 0.17 fF from `INP` to `XN`, and `P` 1.1 fF more than `Q`.
- Under mismatch the delay at ss_cold spreads to 2.04 ns at its slowest of 60 samples, while the row is judged on the nominal netlist at 1.93 ns.
- On the extracted layout the cycle takes 510 fJ at tt against 351 fJ on the schematic, the difference being the wiring of `XN`, `XP`, `P` and `Q`, 11 fF to 19 fF each.

## Energy

We checked the energy per decision once against a hand sum, on the schematic at tt, where a run of the `strongarm` deck takes 348.5 fJ from `VDD`, 2.9 fJ from `EVAL` and nothing from the inputs over the timed cycle. The schematic gives no junction areas, so the sum counts gate capacitance (8.33 fF/um2 from the kit's 4.148 nm oxide) and overlap (0.245 fF/um an edge) only. The swings come from the same run.

| switched node | capacitance taken | swing | charge from `VDD` |
|---|---|---|---|
| input-pair channels, through `P` and `Q` into `S` | 2 x 33.3 fF | 0.39 V, `S` at the `EVAL` edge | 26.3 fC |
| `P` and `Q` | 3.0 fF each | 1.8 V | 10.9 fC |
| `XN`, the side that falls | 13.1 fF | 1.8 V | 23.6 fC |
| `XP`, the side that dips and recovers | 13.1 fF | 0.44 V | 5.8 fC |
| `OUT` | 1.5 fF | 1.8 V | 2.7 fC |
| tail reference | 9.99 uA for 12 ns | | 119.9 fC |

The sum is 189.2 fC, or 340.6 fJ at 1.8 V, 2.3 % below the simulated share. The reference branch takes about a third of the energy, 216 fJ a cycle, against the plan's 86 fJ for a 4 uA reference. The wide tail needs six fingers in the reference stack to bias it fast enough for the 2 ns decision at `VDD`/2, and twelve fingers (5 uA) left 1.97 ns at ss_cold after extraction.

## Mismatch statistics

`make comparator-stats` runs the `offset` and `strongarm` benches over 60 fixed-seed mismatch samples at tt and ss_cold through `signoff sim ... --samples 60`, and writes the table below. Seeds 1 to 30 are the offset rows' own sign-off samples, and the script fails if their sigma at tt lies outside the sampling spread of the 60-sample sigma.

<!-- comparator-stats: from here to the closing mark, written by make comparator-stats -->
Seeds 1 to 60 at tt and ss_cold, on the extracted netlist,
from `make comparator-stats` (13 min with 4 runs at a time).

| figure | corner | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| offset at m = 2 (mV) | tt | -3.75 | 3.85 | -10.99 | 3.96 |
| offset at m = 2 (mV) | ss_cold | -3.54 | 4.11 | -11.28 | 5.13 |
| offset at m = 3 (mV) | tt | -7.42 | 5.67 | -18.90 | 5.13 |
| offset at m = 3 (mV) | ss_cold | -5.70 | 5.29 | -16.26 | 4.25 |
| delay (ns) | tt | 0.891 | 0.014 | 0.864 | 0.925 |
| delay (ns) | ss_cold | 1.932 | 0.046 | 1.841 | 2.042 |

The sign-off draws seeds 1 to 30, so its sigma at tt comes from the same runs.

- offset at m = 2: 3.83 mV over seeds 1 to 30 against 3.85 mV over all 60, within the sampling spread.
- offset at m = 3: 6.14 mV over seeds 1 to 30 against 5.67 mV over all 60, within the sampling spread.
<!-- comparator-stats end -->
