# Compare-mode decision point and decision time

The search keeps a trim bit while the OTA, switched open-loop, reads the summing node x above its zero. Two things decide how well the kept code cancels the offset: where compare mode switches against the zero of the closed loop, and whether it switches in time.

## First design

A kit NAND gated by `cal` read out directly. The `compare` bench found its static threshold on x from a DC sweep of a copy with x driven, and stepped two copies from an opposite full-scale decision to half a trim step on each side of that threshold, with one 100 ns eq cycle. At slow_cold (schematic) the upward decision was valid as eq fell and the downward one took 355 ns against 300 ns.

## Cause

The NAND switched at 0.55 to 0.66 V while the closed loop holds out at vref (0.4 V), so the decision point lay (V_T - 0.4 V)/A below the balance of x, 0.55 mV at the output at tt with A near 60 dB. During eq, out sat below the NAND threshold, so a decision that x is low had to carry out past the threshold with well under a tenth of a millivolt of overdrive.

## Fix

- The reader (`spice/reader.sp`) is auto-zeroed. While az is high before `ready`, its first stage is shorted across itself behind a 150 fF coupling capacitor, so it later switches where out returns to its az level, which is the zero of the closed loop. Two more stages give the gain and a NAND gated by `cal` drives `cmp`. The first stage is off after `ready`. The short is a transmission gate, because a single NMOS put 4.8 mV of channel charge on the stored level (measured at out). With both halves the error is 0.4 to 1.4 mV at out, under 0.3 uV at x.
- The OTA gain is now 75 to 84 dB (see the note on the OTA gain), and its driver is matched to the mirror load so that eq leaves out near its az level.
- Compare mode decides half a step above the zero of a line (see the note on the trim residual).

## Failures on the way

- Keeping the Miller capacitor in during compare mode stopped n1 from swinging, but eq could no longer bring out back from the rail of the previous decision. Both half-step decisions of the `compare` bench were wrong at slow_cold, and the `cal` bench at fast_hot ended 6.8 mV off.
- The DC threshold sweep no longer converges. With the auto-zeroed reader and the half-step capacitors, a copy held in compare mode from the start has floating nodes, and its operating point failed at slow_cold. In DC the threshold would also equal the az balance by construction, so it would say nothing about the dynamics.
- A slow ramp of x through the threshold, averaged over both directions, did not work either. Out sits at a rail until x is within about 20 uV of the threshold, so the crossing is set by the recovery from the rail and not by a linear lag.
- Placing the copies by the level of x at the end of eq misled. The input pair and the tail move for about 200 ns after eq, and through the gate capacitance of the input device they move x by up to a few tenths of a millivolt. Copies placed by x read wrongly although they decided correctly on their charge.

## Bench

The `compare` bench now works in charge. A copy of the stage in a line with no signal gives the code at which a line reads vref (`line_zero_codes`) and, with trim bit 0 raised, one step at the output. Charge at x is then counted in codes, from the trim step measured at x in compare mode and the coupling of the bench step. Five copies take the eq cycle with charge in quarter codes around the point where the search should change its decision, half a code above the line's zero, and are read 350 ns after eq falls, when the controller samples `cmp`. `decision_offset_steps` is the point between the two copies that read differently, less that target, to a quarter step. The own row `compare_decision_point` holds it within a quarter step at every corner. The two decision-time copies start from an opposite full-scale decision and sit half a code on each side of the target.

## Decision point at fast_hot

With the reader, the OTA gain and the half step in place, the `compare` bench read -0.375 steps at fast_hot and -0.125 at tt and slow_cold (schematic). A copy of the deck with the grid in eighths of a step put the point where out crosses its az level, 350 ns after eq, at -0.43 steps at fast_hot. The figures below come from copies of the deck at fast_hot and tt with added stages and probes (schematic), and from single devices at their bias.

- The half step was short. Two copies in compare mode, with and without the half-step network, differed at x by 0.37 steps at fast_hot and 0.48 at tt. With a 1 TOhm resistor in place of the reset device the network gave 0.51 steps at fast_hot. The reset puts its channel charge on the middle node when cal_b falls. This left the node 53 mV low at fast_hot and 9 mV low at tt, because the thick-oxide device has far more gate overdrive at ff and 1.32 V than at tt.
- The Miller switch moved the OTA balance between az and compare mode. Its NMOS half (16u/1u) is on in az with its gate at vdd and n1 near 0.31 V, and its gate current into n1 is 15.8 nA at fast_hot (40 pA at slow_cold, single device at its az bias). In compare mode it is off. An ideal switch in its place moved the az balance of x by 28 uV and the decision point up by about 0.06 steps.
- Taken one at a time, these two estimates add up to about 0.15 steps. The rest depends at least in part on how the bench counts codes (see the open points below).

Leakage onto x, the first suspect, does not explain the miss. The line copy and the grid copies collect it over the same time from az to the read, and the bench counts both in codes, so it cancels to first order. Its sign is also wrong: the line output fell by 70 uV between 990 and 1450 ns (0.27 codes/us), which is charge that raises x, and a higher x makes the grid read high, while the grid read low.

## Fix for fast_hot

- The half-step network is now one unit from x to the middle node, three from the middle node to the plate and two from the middle node to vss. The unit on x in series with the six on the middle node, three of which move, still gives half a unit, and the reset's charge now weighs a third of what it did with two units.
- The NMOS half of the Miller switch is 8u/0.5u, a quarter of the gate area, with 4.1 nA of gate current at fast_hot. Its on-resistance is 310 Ohm at fast_hot and 684 Ohm at slow_cold (292 and 525 Ohm for the 16u/1u device).

The fine grid then put the decision point at -0.13 steps at fast_hot, 0.30 steps higher than before and more than the two estimates above.

## Results

Schematic, bias block, `signoff sim signoff/column.toml BENCH --corner CORNER --samples 0`, final circuit. The previous circuit is given for the runs that were repeated with it.

| bench | corner | figure | final circuit | previous circuit |
|---|---|---|---|---|
| compare | tt | decision_offset_steps | +0.125 | |
| compare | slow_cold | decision_offset_steps | -0.125 | |
| compare | fast_hot | decision_offset_steps | -0.125 | -0.375 |
| compare | tt / slow_cold / fast_hot | t_valid_ns | 67.8 / 77.1 / 54.4 | |
| compare | tt / slow_cold / fast_hot | line_zero_codes | -2.49 / +0.10 / -6.31 | |
| compare | tt / slow_cold / fast_hot | trim_step_x_mv | 0.163 / 0.210 / 0.158 | |
| hold | fast_hot | x_drift_mv | 0.190 | |
| ota | fast_hot | gain_db | 73.6 | |
| loop | fast_hot | pm_deg | 75.1 | |
| loop | slow_cold | pm_deg | 87.5 | 83.1 |
| cal | tt | offset_signed_mv (residual_steps, code) | -0.051 (-0.08, 130) | -0.922 (-1.42, 144) |
| cal | slow_cold | offset_signed_mv (residual_steps, code) | -0.181 (-0.28, 130) | -0.486 (-0.75, 138) |
| cal | fast_hot | offset_signed_mv (residual_steps, code) | +0.324 (+0.50, 130) | -0.138 (-0.21, 151) |

The `cal` rows of the final circuit include the hold matching capacitor of the sampler (see the note "Hold load mismatch at transfer"), and the previous ones do not. With it the untrimmed offset is -1.35, -1.49 and -0.97 mV at tt, slow_cold and fast_hot, against -11.3 mV at tt and -14.9 mV at fast_hot before.

## Open

- The grid copies receive their charge through the 100 fF bench capacitor, scaled by the trim step at x and the coupling of the bench step. At fast_hot this is about 43 mV for the six codes of the line's zero. In one run of the previous circuit, copies that took the integer part of that code from the trim array at cal, as the search does, decided 0.31 steps higher than copies placed through the bench capacitor. In closed loop, moves across mid-scale (code 128 to 122 or 123) came out 4% larger per code than bit 0 (0.60 against 0.573 mV at out), and they moved by about 2% with the number of copies on the bench's shared control buffers, whose edges slow as the load grows. The figure at fast_hot can therefore carry a few tenths of a step from where the bench counts codes. A grid that sets the integer code with the trim array and reads the line's zero at that code would follow the search more closely. The deck is unchanged.
- In the whole column leakage onto x does not cancel in this way, because the late bits are decided up to 4 us after az, while the line that is trimmed starts from a fresh az. The `hold` figure (0.19 mV over 4 us at x) is about one step. The `cal` bench at fast_hot nevertheless ends within a quarter step, so this term is not separated here.
- At tt the `cal` bench ended 1.42 steps below zero, although the `compare` bench placed the decision point within a quarter step there. Both of the likely terms came from the hold load mismatch, which the matching capacitor removed. The search samples both hold capacitors with the pixel in reset, while a line takes its reset sample after the reset is released, when sn lies about 10 mV higher, and the mismatch turns that level difference into an offset of the line alone. The untrimmed offset of -11.3 mV also took the search 16 codes from mid-scale, where a code moved the output about 4% more than bit 0. Neither term was measured alone. With the matching capacitor the untrimmed offset is -1.35 mV, the code 130, and the residual -0.08, -0.28 and +0.50 steps at tt, slow_cold and fast_hot.
