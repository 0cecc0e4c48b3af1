# Settling over 250 ns with a 3.3 pF Miller capacitor

With the Miller capacitor at 3.3 pF and the output source cut from 13 to 10 times the bias branch, `settle` at slow_cold read 338 ns against 250 ns (sampler extracted). The dark lines settled in 189 ns. The full-scale line slewed at about 1.3 V/us for 100 ns, overshot by 54 mV and then decayed with about 35 ns.

## Cause

out rises with light, so a bright line is pulled up by the output source alone. At slow_cold that source gave 28 uA, against 1 pF of load, CF in series with the rest of the island and the Miller capacitor, which together are about 5 pF. The first stage kept integrating while out slewed, hence the overshoot.

## Fix

The output source keeps 13 times the bias branch and the Miller capacitor is 3.0 pF. `settle` reads 199 ns at slow_cold at gain 1 (`signoff sim signoff/column.toml settle --corner slow_cold`). With the old current split and 3.3 pF it read 247 ns, too close to the limit to keep.
