# StrongARM comparator

## Design

The `strongarm` cell decides the column's `TOP` node against its `REF` node on the rising edge of `EVAL`, and an SR latch of two NAND gates holds the result on `OUT`. The schematic is `blocks/column16/strongarm.spice`.

| part | devices | W/L (um) |
|---|---|---|
| input pair | 4 a side | 2.0/0.5 |
| n cross pair | 4 a side | 0.5/0.15 |
| p cross pair | 4 a side | 0.5/0.15 |
| tail mirror | 2 in the diode, 8 in the output | 0.5/1.0 |
| `EVAL` switch in series with the tail | 2 | 0.42/0.15 |
| precharge | 4 pMOS on `P`, `Q`, `XN`, `XP` | 0.42/0.15 |
| tail reference | 6 pMOS in series, gated by `PD` | 0.42/0.15 |
| SR latch | two NAND2 | 0.42/0.15 |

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

With `PD` high the reference branch is off and the tail gate drifts down to where the leakage into it balances its own diode, 0.19 V at tt.

## Benches

The `strongarm` bench (`benches/strongarm.sp`) drives the inputs from ideal sources at 97 mV apart about `VDD`/2. That is 1 LSB at 1.62 V, at the m = 2 common mode. Each cycle holds `EVAL` low for 5.5 ns and high for 6.5 ns, and the inputs move 3 ns before `EVAL` rises. Every timed evaluation decides `OUT` rising and follows a priming evaluation that decided it falling.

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

The `offset` bench finds the trip point by bisection, and its `known_shift_mv` repeats the search with a known 60 mV in series with `INP`.

## Results on the schematic

From `signoff sim signoff/column16.toml strongarm --schematic` and `signoff sim signoff/column16.toml offset --schematic --samples 0`, each row at its own corners.

| row | limit | ss_cold | ss_hot | tt | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| `decision_delay` (ns) | at most 2 | 1.416 | 1.099 | | | |
| `idle_delay` (%) | at most 110 | 112.3 | 116.4 | | | |
| `comparator_energy` (fJ) | stretch | | | 318.6 | | |
| `standby_current` (nA) | stretch | | | 0.123 | | 25.1 |
| `known_shift` (mV) | 59 to 61 | 60.06 | 60.06 | 60.06 | 60.06 | 59.77 |

`idle_delay` misses at both slow corners.

| corner | delay after 1 us | after 1 ms | `S` at the primed edge | after 1 us | after 1 ms |
|---|---|---|---|---|---|
| ss_cold | 1.548 ns | 1.590 ns | 0.25 V | 0.40 V | 0.48 V |
| ss_hot | 1.235 ns | 1.280 ns | 0.36 V | 0.59 V | 0.72 V |

The tail gate holds its bias through the idle spells as planned, but the common source `S` does not. The `EVAL` switch leaves `S` floating while `EVAL` is low, and the input pair charges it from the precharged `P` and `Q` to about a threshold below the common mode. The 5.5 ns of a normal cycle leave it well short, so each evaluation after a longer spell must first discharge more charge from `S`. Setting `S` by hand to its primed level just before the idle edges brought both ratios within 0.1 % of 100 %.

## Energy

At tt the cycle takes 317.6 fJ from `VDD`, 1.0 fJ from `EVAL` and 0.02 fJ from the inputs. An ideal clock source takes back on the fall what it gave on the rise. It puts 5.2 fC on the gates as `EVAL` rises, so a real driver would draw about 9 fJ more.

We checked the `VDD` share by hand. The schematic gives no junction areas, so only gate capacitance (8.33 fF/um2 from the kit's 4.148 nm oxide) and overlap (0.245 fF/um an edge) count. The swings are read from the same run.

| switched node | capacitance taken | swing | charge from `VDD` |
|---|---|---|---|
| input-pair channels, through `P` and `Q` into `S` | 2 x 33.3 fF | 0.40 V, `S` at the `EVAL` edge | 26.6 fC |
| `P` and `Q` | 3.9 fF and 3.8 fF | 1.8 V | 13.9 fC |
| `XN`, the side that falls | 7.1 fF | 1.8 V | 12.8 fC |
| `XP`, the side that dips and recovers | 7.1 fF | 0.34 V | 2.4 fC |
| `OUT` | 1.5 fF | 1.8 V | 2.8 fC |
| tail reference | 9.99 uA for 12 ns | | 119.9 fC |

The sum is 178.4 fC, or 321 fJ at 1.8 V, 1 % above the simulated share.

The reference branch draws 9.99 uA at tt and takes 216 fJ of the 319 fJ, against the plan's 4 uA and 86 fJ. The plan's budget for the comparator and its tail reference together is 190 fJ.

## Mismatch statistics

`make comparator-stats` runs the `offset` and `strongarm` benches over 60 fixed-seed mismatch samples at tt and ss_cold through `signoff sim ... --samples 60`, and writes the table below. Seeds 1 to 30 are the offset rows' own sign-off samples, and the script fails if their sigma at tt lies outside the sampling spread of the 60-sample sigma.

<!-- comparator-stats: from here to the closing mark, written by make comparator-stats -->
Seeds 1 to 60 at tt and ss_cold, on the schematic,
from `tclsh scripts/comparator_stats.tcl --schematic` (5 min with 4 runs at a time).

| figure | corner | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| offset at m = 2 (mV) | tt | -1.34 | 3.21 | -7.47 | 8.06 |
| offset at m = 2 (mV) | ss_cold | -1.24 | 3.37 | -7.47 | 7.76 |
| offset at m = 3 (mV) | tt | -1.78 | 3.94 | -9.81 | 8.06 |
| offset at m = 3 (mV) | ss_cold | -1.40 | 3.85 | -9.23 | 8.06 |
| delay (ns) | tt | 0.664 | 0.035 | 0.591 | 0.741 |
| delay (ns) | ss_cold | 1.416 | 0.121 | 1.180 | 1.703 |

The sign-off draws seeds 1 to 30, so its sigma at tt comes from the same runs.

- offset at m = 2: 3.16 mV over seeds 1 to 30 against 3.21 mV over all 60, within the sampling spread.
- offset at m = 3: 3.77 mV over seeds 1 to 30 against 3.94 mV over all 60, within the sampling spread.
<!-- comparator-stats end -->
