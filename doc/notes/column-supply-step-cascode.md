# Offset after a supply step over the limit again

The `supply_step` bench trims at 1.08 V at slow_cold, steps the supply to 1.32 V and reads four lines later. It read 1.59 mV in the first-cut CI run and 1.45 mV after the operating-point and pixel changes. With the cascoded OTA, the auto-zeroed reader and the half-step network in place it reads 4.53 mV, and 5.19 mV once the first stage was doubled (schematic with the extracted sampler, `signoff sim` of `supply_step` at slow_cold). The offset moves by 8 trim steps with the supply, against about 1 step before.

## Cause

The untrimmed offset at 1.08 V is -7.0 mV, so the trim itself is found correctly, and the lines before the step read within half a step. A run with 18 dark lines, four before the step and fourteen after it, showed that the offset settles within one line after the step and then stays at -5.2 mV, so the bias filter is not the cause. The same bench with the schematic sampler (`--schematic`) read +1.12 mV. The difference is the extracted load of hs, which reaches the summing node at transfer while that of hr does not, and the column's common-mode level follows vdd. The cascoded OTA, the reader and the half-step network only coincided with it, because the extracted sampler entered the column benches in the same round of changes. The note "Hold load mismatch at transfer" gives the extracted loads and a test with a capacitor from hr to br.

## Fix

A 36.8 fF capacitor from hr to br in the sampler matches the two loads. `supply_step` reads +1.11 mV at slow_cold (schematic column with the extracted sampler).
