# CI at 50 minutes with the gain modes

With the column gain of 1, 2 and 4, `.ci/run` on a clean clone of d9d639e with an empty HOME passed in 3072 s (51 minutes) on 8 cores against the 30 minutes that the specification aims at. The rows of `signoff/column.toml` took 2159 s and its faults 382 s.

## Cause

The runs of that sign-off add up to 16,950 CPU seconds (times read from each run folder), and 16,950 / 8 = 2119 s, so the eight cores were busy to the end and no order of the runs would have been much shorter. The CPU time went to:

| Runs | CPU s |
|---|---|
| `cal`, 3 nominal and 30 mismatch runs | 5,100 |
| `inl`, 17 levels, 3 corners and 2 gain modes | 3,420 |
| `model` and `model_gain4`, 3 corners each, each with its own parameter extraction (188 s) | 3,030 |
| `compare`, 3 corners, 0.2 ns step limit | 1,340 |
| `gain`, 4 runs | 1,260 |
| all others | 2,800 |

A profile of `cal` at tt (perf, 3 us of the run) put 80% of the time in the PSP model's evaluation, so the time follows the count of transistors times the solver's iterations. With the mode's CF unit switches, drivers and gate capacitors the column has about 260 PSP transistors, 108 of them in the 27 kit buffers between the controller and the analog blocks. Every clock edge takes about 40 time points of 7 to 10 ps through the clock input buffer at `reltol=1e-4`; a buffer alone on a 50 Ohm clock source takes 37 points an edge, with gear or trap, and itl4 or xmu change nothing.

## Fix

- Tried and taken back: the whole-column decks that read levels capped the step at 5 ns instead of 1 ns. Against 1 ns, `cal` at tt read the offset after trim 35.4 against 32.8 uV and the same gain to 1e-5, with 18% fewer iterations and 25% less CPU time, and the CI run on 6d68e7e took 1590 s (rows 1141 s, faults 292 s, 8,730 CPU seconds of runs). But two of its about 60 whole-column runs stopped on 'timestep too small', both 2.6 ns after a rising clock edge, where the controller's outputs change: `cal` at fast_hot, mismatch sample 3, at 7.0026 us (node xcol.rst_b), and `inl_modes` at fast_hot and gain 2 at 21.7026 us (node vfs_dark#branch); the second stops at the same place when rerun. Both runs had finished at 1 ns in every earlier CI run (`inl` at gain 2 with 17 levels), so every whole-column deck is back at 1 ns. The cause in the solver was not found. `reltol` stays at 1e-4 (3e-4 cut another 25% of the iterations, but moved the offset by 6 uV and is an accuracy setting, not a bench's length).
- `compare` runs at a 1 ns step limit. In the CI run on d9d639e the model's copy of the deck at 1 ns read the same decision offset as the bench at 0.2 ns at all three corners, and decision times 0.3, 1.0 and 0.2 ns apart at tt, slow_cold and fast_hot, in 155 instead of 445 CPU seconds. The extraction now takes the deck as it stands.
- The model bench runs the ramp at gain 1 and then at gain 4 on one extraction (`model/bench.py --gain 1 --gain 4`), and the rows `gain_ratio_gain4` and `offset_after_trim_gain4` read the transistors' gain and offset of those two ramps. The `gain` bench runs once, at gain 2 and tt, where the CF unit fault is judged. At fast_hot the one run took 630 CPU seconds at the 5 ns cap, against 1,012 for `model` and `model_gain4` at 1 ns, and read 1.025 and 3.25 mV (1.02 and 3.23 mV before). Its gain at gain 4 against four times that of gain 1 reads -0.92% there, where the `gain` bench read -0.21% from a single run; the ramp's lines integrate for 1.3 us at every gain, while the `gain` bench's gain-4 lines integrate for 0.6 us with a larger photocurrent.
- `linearity_modes` reads a deck of 9 levels over the mode's swing (`benches/inl_modes.sp`, 29.4 us) instead of the 17-level `inl` deck (49.4 us). At fast_hot and gain 4 it reads 0.070% (0.069% with 17 levels), in 249 CPU seconds at the 5 ns cap, against 695 for the 17-level deck at 1 ns.

The CI run on a clean clone of 3b022ae with these fixes and every whole-column deck at 1 ns passed in 2155 s (36 minutes): the column's rows took 1545 s and its faults 261 s, with 10,690 CPU seconds of runs (the three `model` runs 714 s each, `inl` 520 to 567 s a corner, `inl_modes` 336 s at each gain, `cal` about 122 s a run). The model and `inl` runs start only after the locked `cal` rows, at 490 and 700 s, so the last of them ends at 1414 s. That is still above the 30 minutes that CI aims at. The runs that stay are those of the locked rows (30 mismatch runs of `cal`, `inl` at three corners) and the project's rows; none was dropped, and no sample.

With the cds_amp and the trim array drawn, Magic's netlist of the cds_amp has one MOS instance a finger, and a whole-column `cal` took 207 CPU seconds against 121 with the core schematic. With the fingers merged into copies (note "Whole-column runs slowed by the drawn cds_amp's fingers") it took 124 s. The CI run on a clean clone of 7788247, the first with the core extracted, took 2079 s (35 minutes): the column's rows 1533 s and its faults 347 s, and the configurations of the three drawn blocks and the crossings about 65 s together. CI still runs above the 30 minutes that it aims at. Two more changes were tried and gave nothing:

- The own rows of `supply_step`, `model_trim` and `cal_range` (2 to 4 minutes a run) were moved ahead of the other own rows, and the fault with the longest rerun was listed first. The CI run on cc5b815 took 2255 s (rows 1682 s, faults 357 s) against 2079 s on 7788247 with the same figures. The moved runs started about 150 s earlier, `compare` and the mode runs of `settle` as much later, and the runs took up to 13% more CPU time than on 7788247, so the order gained nothing that the spread between runs on this machine would show.
- rst_n released at 0.55 instead of 2.05 us in the `cal` deck, 1.5 us less of a 11.2 us run, took 137.9 CPU seconds at fast_hot against 137.9 s, because the column does almost nothing while rst_n is low. It was not kept.
