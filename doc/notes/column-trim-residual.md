# Trimmed offset at fast_hot above 2 mV

After the island leakage and the br switch were fixed, the `cal` bench (schematic, 5 cycles a bit) left +0.75 mV at tt, +0.23 mV at slow_cold and +2.63 mV at fast_hot at the pixel node. The code ended one step above mid-scale at tt and fast_hot, although the untrimmed offset there was +0.08 and +1.96 mV, so the search kept a bit that raised an output that was already high. Ten mismatch samples at fast_hot read +1.35 to +2.85 mV.

## Cause

Three terms added up, all of one sign.

- The search kept a bit while the open-loop output was below the NAND reader's threshold. The closed-loop zero puts out at vref (0.4 V), while the reader switched at 0.55 to 0.66 V, so the decision point lay (V_T - 0.4 V)/A below the balance of x. With an open-loop gain of 60 to 62 dB and a noise gain of 3.45 this was 0.55 mV at the output at tt and about 0.9 mV at fast_hot.
- A binary search that keeps a bit while the error is below zero ends up to one step below zero, so the residual lay between 0 and one step (0.66 mV at the pixel node) on one side.
- x rises during the 4 us search at fast_hot (0.19 mV at x in the `hold` bench), so the late bits are decided on a higher x than a line sees.

Four cycles a bit were first used, as planned. The `compare` bench measured 355 ns, then 301 ns, for the downward decision after the equalized cycle at slow_cold against 300 ns available, so the controller gives each bit five cycles (calibration 52 cycles from rst_n to ready). The longer bits changed the trimmed offsets by less than 0.1 mV, which confirmed that the residual was a static offset of the decision point and not a slow decision.

## Fix

- The first term is removed by the auto-zeroed reader and the higher OTA gain (see the notes on the compare-mode decision and on the OTA gain). The `compare` bench places the decision point within a quarter step of its target at tt (+0.125 steps). At slow_cold (-0.375) and fast_hot (no figure) it is open (see that note).
- The second term is centred. A network of trim units from x to a plate that `cal` moves from vss to vref (in `cds_amp`) raises x by half a step in compare mode only. One unit joins x to a middle node, which has three units to the plate and two to vss. The search then changes its decision half a code above the line's zero, and the kept code leaves between -0.5 and +0.5 steps. The middle node is held at vss outside compare mode, so it carries no charge from one calibration to the next. Its six units make the charge of the reset, when it opens, a third as large at x as it was with two units in series (see the note on the compare-mode decision).
- The third term is reduced, not removed. The `hold` bench now gives 0.17 mV over 4 us at fast_hot. Halving the width of the two transfer switches on the island halved that figure, but it moved settling at slow_cold from 162 ns to 215 ns and did not lower the trimmed offset at fast_hot (+0.78 mV against +0.70 mV), so they stay at 2 um. In the whole column the leakage of the sampler into hs also reaches the island during the search.

## Results

Schematic, `cal` bench, controller event-driven, bias block. `residual_steps` is the trimmed offset in trim steps at the output.

| corner | offset_signed_mv | residual_steps | code | offset_untrimmed_mv | cal_cycles |
|---|---|---|---|---|---|
| tt | -0.06 | -0.08 | 126 | +1.27 | 52 |
| slow_cold | -0.36 | -0.55 | 128 | -0.36 | 52 |
| fast_hot | +0.70 | +1.05 | 125 | +2.69 | 52 |

With the six-unit half-step network and the smaller Miller switch, the same bench (schematic, `signoff sim`, no mismatch) gives -0.92 mV at tt (-1.42 steps, code 144) and -0.08 mV at fast_hot (-0.12 steps, code 151). The previous circuit gave -0.92 mV and -0.14 mV in the same runs, so the figures in the table above belong to an earlier state of the column.

Three mismatch samples at fast_hot (`--samples 3`, seed 1) read +0.20, +0.67 and +1.33 mV (+0.30, +1.00 and +2.01 steps, codes 112, 137 and 119), all within the 2 mV row but still on one side. The other corners were not run with mismatch.

At slow_cold the code stays at mid-scale and the residual lies 0.05 steps outside the window. At fast_hot the residual lies about half a step above the window, which we attribute to the rise of x during the search, while the `compare` bench at that corner places the decision point on the other side. With decisions now valid within 82 ns at slow_cold, a bit could be shortened, which would shorten the search and this term with it.
