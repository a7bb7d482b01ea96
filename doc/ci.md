# CI time

The plan gives CI 60 minutes on a two-core machine. `.ci/run` prints the wall time of each step, and the table below holds the last measured runs. Each ran on a fresh clone with an empty `HOME`, on this project's eight-core machine, pinned with `taskset -c 0,1` or on all eight cores.

## Steps

| step | two cores | eight cores | two cores, two-history offset bench | plan's budget |
|---|---|---|---|---|
| views | 21 s | 20 s | 21 s | 5 min with the install |
| unit tests | 43 s | 45 s | 49 s | 2 min |
| layout checks | 14 s | 13 s | 15 s | |
| `signoff run signoff/primitives.toml` | 190 s | 90 s | 209 s | 8 min |
| `signoff run signoff/column16.toml` | 903 s | 232 s | 1641 s | 40 min |
| whole `.ci/run` | 1174 s | 403 s | 1939 s | 60 min |

The first two columns are runs of commit 20964de, the third of commit 7e41d2f, after the `offset` bench began to prime every step under both decision histories (StrongARM comparator, Benches). A run of that bench takes about 12 s against 4.1 s before, and its 95 runs and the 90 of the `offset_double_w` fault bring the column16 step to 1641 s, past the 25 minutes that we hold it to so that the column's own benches fit. The column16 step ran 6451 s on two cores before the benches below were changed, in a run that shared its two cores with others for about 15 minutes.

## Benches

Most of the column16 step is the `offset` and `snm` benches, which sign-off runs once for each corner and mismatch sample, 95 and 150 times, and the `offset_double_w` fault runs the `offset` row's 90 runs again. The table gives the median time of one run, from two `signoff run signoff/column16.toml` on cores 4 to 7 of the same machine while other work used cores 0 to 3, before and after the change, and from the two-core CI run above.

| bench | runs | before | after | after, two cores |
|---|---|---|---|---|
| `offset` | 95, and 90 in the fault | 22.1 s | 4.1 s | 4.1 s |
| `snm` | 150 | 11.6 s | 5.3 s | 5.4 s |
| `strongarm` | 4 | 26.2 s | 11.0 s | 11.4 s |
| `write` | 60 | 0.7 s | 0.5 s | 0.5 s |
| `read` | 60 | 0.5 s | 0.4 s | 0.4 s |

Three changes made the difference.

- Every column16 simulation factors its matrices with KLU (`[spice] options` in `signoff/column16.toml`), which took about half the time of Sparse 1.3 on the extracted comparator and gave the same figures.
- Each step of the `offset` bisection stops once one of `XN` and `XP` has fallen and the SR latch has followed, and the wait between `RST` and `EVAL` is 0.2 ns where it was 1 ns. The 20 ps time step through the evaluation is kept (StrongARM comparator, Benches).
- The `snm` deck sweeps the rotated axis itself, so that both curves are solved at the same points and the square's diagonal is a difference of two vectors. It replaced two loops over 1800 points each in ngspice's interpreter. A sweep at 10 mV finds each lobe's widest point, and a sweep at 1 mV of `W` - `WB` reads it (16-row CIM column, Row, Benches).

Sign-off runs every deck in ngspice's HSPICE compatibility mode, in which the dc sweeps of the extracted row take about ten Newton iterations a point against two without it. The plain sweeps of `W` and `WB`, which `scripts/snm_square.py` reads, now take four fifths of an `snm` run's iterations.

## Figures

The two column16 runs of the bench table gave the same value in every row and corner, and in every statistic of the mismatch rows, except these.

| row | before | after |
|---|---|---|
| `hold_snm`, least over the five corners | 607.651 mV | 607.653 mV |
| `hold_snm`, largest change in any corner's statistic | | 0.109 mV |
| `snm_methods`, largest change in any statistic | | 0.1 mV |
| `offset_double_w` fault, `offset` at ff_hot | -58.05 mV | -57.61 mV |

The `offset`, `offset_m3` and `known_shift` rows are unchanged to the last printed digit at every corner.
