# A lower gmin stalls the whole-column runs at slow_cold

After the sampler bench showed that ngspice's default gmin loads the node inside each cap_cmim, we lowered gmin to 1e-15 in the whole-column benches, because the summing node carries about 260 such capacitors. The `cal` run at slow_cold then had not finished after 15 CPU minutes, against 78 s with the default (schematic).

## Cause

With gmin at 1e-15 the operating point fails and the transient start crawls at very small time steps at -20 C, where the off junctions conduct least.

## Fix

The whole-column benches keep the default gmin. A `cal` run at slow_cold with gmin at 1e-13 took 83 s and moved the trimmed offset by 0.02 mV (from 0.13 to 0.15 mV), so the default's effect on the trim is negligible at that corner.
