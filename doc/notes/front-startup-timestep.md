# Start-up bench stalling on the slow supply ramp

## Cause

The first start-up bench drove rst_b and sel from kit buffers and left the pixel's sense node on the photodiode. At tt, on the 50 us ramp, the transient slowed to time steps of 20 to 80 ps once the supply passed about 0.49 V and did not finish in 18 CPU minutes. The sense node was then floating near 80 mV, held only by the off reset switch and the photodiode, and its tiny leakage-defined charge set the step. The fast ramp and the slow_cold run were not affected.

## Fix

The bench ties sn to the supply through 10 kOhm and drives rst_b and sel through 1 kOhm bench resistors, which is what the pixel held in reset sees once the supply is up. Each run now takes seconds. The sink, the bias block and the OTA bias stand-in are unchanged.
