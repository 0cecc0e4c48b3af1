# Trim found at 1.08 V missed by 22 mV at 1.32 V

The `supply_step` bench calibrates at 1.08 V, steps the supply to 1.32 V and reads a dark and a full-scale line 10 us later. At slow_cold it read -21.6 mV at the pixel node (schematic). A calibration run at each supply showed the cause directly: the untrimmed offset was -1.0 mV at 1.08 V and -23.8 mV at 1.32 V (`cal` bench at slow_cold with `--at vdd=1.32`).

## Cause

The switch that holds br at vref during sampling (10u/0.5u, two fingers) opens at the transfer edge, just as br joins the summing node. Its channel charge grows with the supply, and about half of it landed on the island. The first guess, the parasitic of hs carrying the absolute signal level, was tested by making C_R 10.6 fF larger than C_S, and it made no difference (-21.6 mV), so that change was taken out again. With the slope measured later on the extracted sampler (0.155 mV/fF at slow_cold, see the note "Hold load mismatch at transfer"), 10.6 fF should have moved the offset by about 1.6 mV. That run was not repeated, so it remains unexplained why it showed no change.

## Fix

The br switch is now 2u/0.13u like the two switches on the island. The untrimmed offset at slow_cold is +0.86 mV at 1.08 V and +3.96 mV at 1.32 V (`cal` bench, schematic), so the supply now moves it by 3.1 mV instead of 22.8 mV.
