# Trimmed offset at fast_hot above 2 mV

After the island leakage and the br switch were fixed, the `cal` bench (schematic, 5 cycles a bit) leaves +0.75 mV at tt, +0.23 mV at slow_cold and +2.63 mV at fast_hot at the pixel node. The code ends one step above mid-scale at tt and fast_hot, although the untrimmed offset there is +0.08 and +1.96 mV, so the search keeps a bit that raises an output that is already high.

## Cause

The search keeps a bit while the open-loop output is below the NAND reader's threshold. The closed-loop zero puts out at vref (0.4 V), while the reader switches at 0.55 to 0.66 V, so the decision point lies (V_T - 0.4 V)/A below the balance of x. With an open-loop gain of 60 to 62 dB and a noise gain of 3.45 this is 0.55 mV at the output at tt and about 0.9 mV at fast_hot. The search ends up to one step below that point, so the residual is biased upwards. At fast_hot the drift of x during the search (0.19 mV in 4 us, `hold` bench) adds to it.

Four cycles a bit were first used, as planned. The `compare` bench measured 355 ns, then 301 ns, for the downward decision after the equalized cycle at slow_cold against 300 ns available, so the controller now gives each bit five cycles (calibration 52 cycles from rst_n to ready). The longer bits changed the trimmed offsets by less than 0.1 mV, which confirms that the residual is a static offset of the decision point and not a slow decision.

## Fix

Open. A higher open-loop gain (towards the plan's 70 dB) shrinks the term in proportion, and a reader threshold nearer the closed-loop output level would remove it.
