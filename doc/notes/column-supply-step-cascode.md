# Offset after a supply step over the limit again

The `supply_step` bench trims at 1.08 V at slow_cold, steps the supply to 1.32 V and reads four lines later. It read 1.59 mV in the first-cut CI run and 1.45 mV after the operating-point and pixel changes. With the cascoded OTA, the auto-zeroed reader and the half-step network in place it reads 4.53 mV, and 5.19 mV once the first stage was doubled (schematic with the extracted sampler, `signoff sim` of `supply_step` at slow_cold). The offset moves by 8 trim steps with the supply, against about 1 step before.

## Cause

Not found yet. The untrimmed offset at 1.08 V is -7.0 mV, so the trim itself is found correctly, and the lines before the step read within half a step. What moves is the charge that lands on the summing node in a line at the higher supply. The candidates are the cascode bias of the OTA, which follows the supply, and the switch gates that swing to the supply next to the summing node.

## Fix

Open. The row stays on the pending list with its figure.
