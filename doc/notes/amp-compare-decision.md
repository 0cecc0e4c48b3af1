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

## Results

Schematic, `compare` bench, bias block, final circuit.

| corner | decision_offset_steps | t_up_ns | t_down_ns | trim_step_x_mv | line_zero_codes |
|---|---|---|---|---|---|
| tt | +0.125 | 66.3 | 11.1 | 0.181 | -2.56 |
| slow_cold | -0.375 | 97.4 | 35.5 | 0.182 | +0.15 |
| fast_hot | none | none | 0 | 0.155 | -6.64 |

A decision time of 0 means that `cmp` was already right when eq fell.

## Open at slow_cold and fast_hot

At slow_cold the decision point lies between a half and a quarter step below its target (-0.375), which misses the row, and the `cal` bench agrees: the code stays at mid-scale and leaves -0.55 steps. At fast_hot every grid copy, and the upward decision copy, read low 350 ns after eq, so the decision point lies more than half a step below its target and the bench prints no figure. An earlier circuit with MOS bypass capacitors on `pbias` and `ncas`, and with the half-step middle node held by az, gave -0.125 steps at slow_cold and at fast_hot (44 ns there). The bypass capacitors made the whole-column operating point fail at tt and were removed, and the middle node is now held by `cal_b`. The `cal` bench at fast_hot gives +1.05 steps both before and after these changes, on the other side of the window, so the bench and the whole column disagree at this corner. Both the grid and the decision copies depend on the state that out and the input pair carry into the eq cycle. We take this as a sign that eq does not yet reset the compare-mode OTA completely at fast_hot, and the next step is to record n1, nd, the tail and x of the grid copies around eq at both corners. The earlier result suggests that the kick of out's swing through the bias lines matters, so the bypass capacitors should come back once the operating point of the whole column is made robust, for example with a nodeset in the benches.
