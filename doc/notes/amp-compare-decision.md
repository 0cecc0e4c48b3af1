# Compare mode misses the decision budget at slow_cold

The `compare` bench first finds the static decision threshold on x, using a copy held in compare mode with x driven. It then steps two copies from an opposite full-scale decision to half a trim step on each side of that threshold, with one 100 ns eq cycle. The step is placed from x at the end of the eq cycle. At slow_cold (schematic) the threshold lies 0.11 mV below the az balance, one trim step is 0.162 mV at x, and the two copies land 0.103 mV above and 0.060 mV below the threshold. The upward decision is valid as eq falls. The downward one takes 355 ns against the 300 ns budget.

## Cause

During eq, out sits below the reader's switching level, so cmp already reads high when eq falls. A decision that x is low must carry out upwards past the NAND threshold from there with well under a tenth of a millivolt of overdrive, and the first stage has no Miller capacitor to speed it. The placement also left the slow side with 0.06 mV instead of 0.08 mV, because eq and the swing of out move x after the step.

## Fix

Open. Moving the eq level of out onto the NAND threshold, for example by matching the mirror ratio of the second stage to its source current in eq, should make both decisions start from balance.
