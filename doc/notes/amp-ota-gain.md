# OTA open-loop gain below 70 dB

The two-stage OTA reaches 60 to 62 dB of open-loop gain instead of 70 dB (schematic, `ota` bench at tt, slow_cold and fast_hot, out at 0.55 V).

## Cause

The NMOS devices of SG13G2 have a high output conductance even at L = 2 um. At 60 uA and a drain voltage of 0.4 V the second-stage driver shows gm/gds of about 32, and the mirror load about 35. Longer channels and lower current density gained only 1 to 2 dB each, because the extra gate capacitance on n1 cost phase margin at the same time.

## Fix

Not fixed yet. The next step is an NMOS cascode on the second-stage driver with its gate from a low-density diode. This should add about 15 dB but pushes the lowest output to about 0.3 V, which must be checked against the 0.25 V end of the output range.
