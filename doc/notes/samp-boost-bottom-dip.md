# Bootstrap bottom plate dips below vss at turn-on

## Cause

When clk rises, the switch gate takes its first charge from the boost capacitor through XTRANSFER. The bottom plate is floating at that moment, because XBOTTOM has just been released and XINPUT conducts only once the gate is a threshold above the input. The only capacitance on the bottom plate was the junctions of four small devices, so the plate was pulled to -0.31 V. XSTART then had clk (the supply) on its gate and the dipped plate on its source.

In the bootswitch bench at slow_cold with the supply raised to 1.32 V (a crossing of the ranges, schematic), the first cut reached 1.575 V of gate-source stress on XSTART, 75 mV under the 1.65 V limit, and forward-biased the bottom-plate junctions. At the locked corners it read 1.49 V (fast_hot).

## Fix

A 55 fF cap_cmim (6 um square) from the bottom plate to vss now holds the dip near 0.1 V. It does not reduce the boost, because XINPUT charges it from the input. The worst stress fell to 1.41 V at the same crossing, and to 1.27, 1.19 and 1.38 V at tt, slow_cold and fast_hot (bootswitch bench, schematic). The extra charge drawn from the column at each turn-on settles well inside the sampling window.
