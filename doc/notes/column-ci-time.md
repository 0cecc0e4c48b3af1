# CI over its 30 minutes with the model bench

The first CI run with the model and the flow (`.ci/run` on a clean clone of 41120d9, empty HOME, 8 cores) passed, with SIGNOFF PASS for all three configurations, but took 2647 s (44 minutes) against the 30 minutes that the specification aims at. The sign-off of `signoff/column.toml` took 1327 s for its rows and 1274 s for its faults.

## Cause

- The `model` bench took about 690 CPU seconds at each corner, the longest of all benches. The compare deck that gives the decision point took 310 s of it at the bench's 0.2 ns step limit, and the transistor ramp of nine levels 300 s.
- The fault of the unconnected C_S unit is judged on the row `model_offset`, which then read the `model` bench. signoff reruns a fault's row at every corner, two runs at a time, so that fault alone took two rounds of the whole bench, over 20 minutes.

## Fix

- The extraction runs the compare deck at a 1 ns step limit. At tt it reads the same decision offset (+0.125 step) and a trim step of 0.568 instead of 0.5676 mV, in 103 instead of 309 CPU seconds. Only the deck's decision time needs the finer step, and the model does not use it.
- The ramp has five levels (dark and quarters of full scale) instead of nine. The worst difference lay on the full-scale line at tt and slow_cold and on the quarter-scale line at fast_hot, which both ramps contain. The model bench then reads 0.58, 0.25 and 1.00 mV at tt, slow_cold and fast_hot (0.60, 0.27 and 0.99 mV with nine levels).
- `model_offset` reads a bench of its own, `model_trim`, which runs the block decks and the model's calibration without the transistor ramp, so the fault reruns about two CPU minutes a corner.

After the fix, `.ci/run` on a clean clone of 20a9b70 took 1496 s (25 minutes) on 8 cores: 1217 s for the rows of `signoff/column.toml` and 225 s for its faults, SIGNOFF PASS for all three configurations. The longest single run is now `inl` at fast_hot (512 CPU seconds); the model bench takes about 320 CPU seconds a corner.
