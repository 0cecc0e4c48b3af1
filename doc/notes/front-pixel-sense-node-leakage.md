# Leakage into the pixel sense node at fast_hot

## Cause

In the first pixel the reset switch was a sg13_hv_pmos of W=0.5u L=0.45u and the follower was W=4u L=1u. The pixel bench (schematic, `signoff sim` at fast_hot) measured 9.3 pA through the off reset switch with sn 0.3 V below vdd, and about 9 to 14 pA of gate current out of the follower. The follower's gate current in the kit model grows with channel length and barely with width, so the long follower gate was as large a source as the switch. Both together shift sn by about 1.5 mV over 2 us on 25 fF, which is 0.5 % of the 0.3 V swing.

## Fix

- The reset switch is now W=0.3u L=1u. It carries 1.6 pA off at fast_hot and still restores sn from vdd - 0.3 V to within 1 mV in 13 to 23 ns.
- The follower is now W=2u L=0.5u, with at most 4.8 pA of gate current at fast_hot.
- The bench prints the worst sum of both over 2 us as a fraction of the swing. It is 0.18 % at fast_hot and below 0.03 % at the other corners.

Note that the bench photodiode (kit dantenna, 14 um2) draws 0.32 to 0.39 nA of reverse current at fast_hot in the kit model, far more than the pixel devices. It is part of the sensor, not of the readout, and the linearity row is judged against the measured sense-node difference.
