# Compare-mode decision point seen by the model's extraction

The model needs `decision_v`, the closed-loop output error (out - vref) at which compare mode flips `cmp`. The design puts it at half a trim step above the closed loop's zero, about +0.28 mV at the output, and the `compare` bench places it within a quarter step of that at all three corners (+0.125, -0.125 and -0.125 steps from the target at tt, slow_cold and fast_hot).

## First measurement

The first extraction measured it in charge, as the `compare` bench does, but took the charge from the two hold samples instead of a bench capacitor on x. A stage is the extracted sampler with both switches open, `cds_amp`, `trim_array` at mid-scale, the reader and the column's loads, and its hold nodes start from `.ic` with the signal sample below the reset sample by a chosen difference.

- `decision_zero` ran two copies in closed loop from az and read out 400 ns after xfer, once with equal samples and once with a 2 mV difference. This gives the closed-loop error of the stage and its slope against the difference (1.04 at tt).
- `decision_grid` ran eight copies whose differences put their closed-loop errors at -2.5 to +1.0 trim steps, in half steps. Each goes through the first two bits of the search with the controller's timing (az opens and eq closes together, xfer and cal half a cycle later, a second eq cycle 500 ns on) and `cmp` is read 350 ns after the second eq, when the controller samples it.
- `decision_v` was the closed-loop error midway between the last copy that keeps its bit and the first that drops it. Exactly one change, in the search's direction, was required.

## Finding

The flip lay well below the design point.

| Corner | Grid | decision_v | in trim steps |
|---|---|---|---|
| tt | -2.5 to +1.0 steps | -0.71 mV | -1.25 |
| slow_cold | -2.5 to +1.0 steps | -0.42 mV | -0.75 |
| fast_hot | -2.5 to +1.0 steps | -1.29 mV | -2.25 |

Schematic blocks with the extracted sampler, `signoff sim build/scratch/params.toml params --samples 0`. An earlier grid at tt read only the first bit, and flipped between -0.9 and 0 steps, so the point moves by a fraction of a step between the first and the second bit.

The cause was not found. The `cal` bench ends within half a step of zero at every corner, which a decision point two steps low would not allow unless another term of the whole column cancels it. The differences from the `compare` bench are where the charge comes from (the hold samples here, a 100 fF bench capacitor on x there), the eq cycle that follows az directly, and the reading of the closed-loop zero in a separate copy 400 ns after xfer instead of in a line copy with its own trim step.

## Fix

The model's calibration showed which reading holds. With the grid's -0.71 mV at tt the model kept code 128, two codes below the transistors' 130, and the model bench read 1.04 mV against the whole column, nearly all of it that constant offset. The transistors' code 130 places their decision point between +0.22 and +0.79 mV, which agrees with the `compare` bench's +0.125 step (+0.36 mV) and not with the grid.

The extraction now runs the `compare` bench's own deck with the corner's header and netlist, and takes `decision_v` as half a step above the closed loop's zero plus its decision offset, times its trim step at out. At tt this gives +0.355 mV, the model keeps code 130 like the transistors, and the model bench reads 0.60 mV (`signoff sim signoff/column.toml model --corner tt`, sampler extracted). The hold-sample grid and its decks were removed. The deck costs about 310 CPU seconds, most of the extraction's time.
