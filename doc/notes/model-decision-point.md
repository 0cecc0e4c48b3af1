# Compare-mode decision point seen by the model's extraction

The model needs `decision_v`, the closed-loop output error (out - vref) at which compare mode flips `cmp`. The design puts it at half a trim step above the closed loop's zero, about +0.28 mV at the output, and the `compare` bench places it within a quarter step of that at all three corners (+0.125, -0.125 and -0.125 steps from the target at tt, slow_cold and fast_hot).

## Measurement

The extraction measures it in charge, as the `compare` bench does, but takes the charge from the two hold samples instead of a bench capacitor on x. A stage is the extracted sampler with both switches open, `cds_amp`, `trim_array` at mid-scale, the reader and the column's loads, and its hold nodes start from `.ic` with the signal sample below the reset sample by a chosen difference.

- `decision_zero` runs two copies in closed loop from az and reads out 400 ns after xfer, once with equal samples and once with a 2 mV difference. This gives the closed-loop error of the stage and its slope against the difference (1.04 at tt).
- `decision_grid` runs eight copies whose differences put their closed-loop errors at -2.5 to +1.0 trim steps, in half steps. Each goes through the first two bits of the search with the controller's timing (az opens and eq closes together, xfer and cal half a cycle later, a second eq cycle 500 ns on) and `cmp` is read 350 ns after the second eq, when the controller samples it.
- `decision_v` is the closed-loop error midway between the last copy that keeps its bit and the first that drops it. Exactly one change, in the search's direction, is required.

## Finding

The flip lies well below the design point.

| Corner | Grid | decision_v | in trim steps |
|---|---|---|---|
| tt | -2.5 to +1.0 steps | -0.71 mV | -1.25 |
| slow_cold | -2.5 to +1.0 steps | -0.42 mV | -0.75 |
| fast_hot | -2.5 to +1.0 steps | -1.29 mV | -2.25 |

Schematic blocks with the extracted sampler, `signoff sim build/scratch/params.toml params --samples 0`. An earlier grid at tt read only the first bit, and flipped between -0.9 and 0 steps, so the point moves by a fraction of a step between the first and the second bit.

We have not found the cause. The `cal` bench ends within half a step of zero at every corner, which a decision point two steps low would not allow unless another term of the whole column cancels it. The differences from the `compare` bench are where the charge comes from (the hold samples here, a 100 fF bench capacitor on x there), the eq cycle that follows az directly, and the reading of the closed-loop zero in a separate copy 400 ns after xfer instead of in a line copy with its own trim step.

## Open

- Until the cause is known, `model/extract.py` keeps its sanity limit of two trim steps on `decision_v`, so the extraction fails at fast_hot.
- A stage that runs its own closed-loop transfer first and then enters compare mode would give each copy's error directly, without the separate zero copy.
