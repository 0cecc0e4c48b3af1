# Hold droop in the sampler bench was a simulator artifact

## Cause

The first sampler bench read a droop of 0.205 mV over 100 us at tt and only 0.104 mV at fast_hot, which no leakage mechanism explains. The drift did not change when the column was held at the sampled level, so it was not the off switch. It disappeared when the hold capacitors were replaced by plain capacitors, and it came back with a plain capacitor behind a 55 mOhm resistor. The kit's cap_cmim has such a series resistor, and lowering ngspice's gmin from its default of 1e-12 S removes the drift, so we take it to be gmin loading the internal node (about 3 pA on each hold node at tt). It was not seen at fast_hot, and we did not trace why.

## Fix

The sampler bench sets `gmin=1e-15`. The droop then follows the switch leakage only: 0.009 mV at tt, 0.002 mV at slow_cold and 0.105 mV at fast_hot (sampler bench, schematic, both holds at 0.6 V with the column at 0.3 V). Any other bench that holds charge on cap_cmim for tens of microseconds needs the same option.
