# 16-row CIM column

The column is not built yet. This note holds the rules that its cells and benches must follow beyond the plan, so that they are in place when the column is drawn. Each rule has a project row in `signoff/column16.toml` that stays in `signoff/pending` until it is measured.

## Design

The column follows the plan. Sixteen `cim_row` cells drive the bottom plates of their `TOP` and `REF` units, a StrongARM comparator decides `TOP` against `REF` on the rising edge of `EVAL`, and an SR latch holds `OUT`. The tail mirror's reference branch is fed from `VDD` only while `EVAL` is high.

## Tail mirror at rest

With `EVAL` low the reference branch is cut off, and the diode device would otherwise let the mirror gate drift down towards `VSS` at a rate that depends on how long the column idles. We add an NMOS device that pulls the mirror gate to `VSS` whenever `EVAL` is low. Every evaluation, timed or not, then starts its tail from the same state, and the first evaluation after an idle spell is no slower than the others.

The `mac` deck times one evaluation that follows 1 us with `EVAL` low and holds it to the 10 ns wordline-to-decision limit (`idle_decision_time`, at ss_cold and ss_hot).

## Benches

| row | bench | what it adds to the plan |
|---|---|---|
| `weight_decisions` | `mac` | k = 4m - 1 and 4m + 1 evaluated a second time with every `IN` high and the weights setting k, at m = 2 and 3, counting wrong decisions |
| `weight_transfer` | `mac` | `V(TOP)` of those evaluations against `V(TOP)` of the input-driven sweep at the same k, within 0.1 LSB |
| `idle_decision_time` | `mac` | the evaluation after 1 us idle, timed as above |
| `offset_m3` | `offset` | the bisection repeated at the m = 3 common mode for every sample, beside the m = 2 figure of the locked `offset` row |

The weight-driven cases are needed because the input-driven sweep reaches k = 16 only with every weight at 1, so a row with a weight of 0 and a high input is never judged there. A `TOP` unit whose `VSS` path never turns on leaves its bottom plate floating, and only such a case shows it.

Offset at m = 3 is needed because its common mode (1.49 V at ff_hot) takes the input pair out of saturation earlier in the decision than at m = 2, so that latch and load mismatch weigh more at the input.
