# Pixel row select starving the follower gain near reset

## Cause

The first pixel had a row select of W=8u L=1u. With sel at vdd and the column near its reset level, the select has only 0.4 to 0.45 V of gate drive and runs in weak or moderate inversion. Its on-resistance then depends exponentially on the column voltage, so the voltage across it (28 to 35 mV) shrank as sn fell, and the column lost part of each step. The pixel bench (schematic, `signoff sim` at tt, slow_cold and fast_hot) gave d(col)/d(sn) of 0.63 to 0.66 near sn = vdd against 0.84 to 0.85 at the bottom of the swing.

## Fix

- The select is now W=32u L=1u (16 fingers). The voltage across it is 3.9 to 8.0 mV, and the top-end gain is 0.81 to 0.82 at the three corners.
- The follower went to W=2u L=0.5u. Its higher Vgs lowers the column, which adds gate drive to the select, and its shorter gate also cuts the gate leakage into sn (see the note on sense-node leakage).
- The column still spans 0.34 V (slow_cold, sn at vdd - 0.3 V) to 0.90 V (fast_hot, reset).
