# Readout noise over the limit after the cascoded OTA

With the cascoded OTA and its Miller capacitor cut to 0.94 pF for settling, the `noise` bench read 475, 471 and 486 uV at tt, slow_cold and fast_hot (85 C, schematic), against 450 uV allowed. Before the change it read 417 to 420 uV.

## Cause

The readout term rose from about 300 to 378 to 397 uV. The OTA's integrated output noise in the transfer phase goes as kT over the Miller capacitor, so the smaller capacitor raised it by the square root of 1.6. A per-device `.noise` run at tt put the input pair first, then the cascoded mirror load, the zero resistor and the second-stage source. The summing-node reset term (about 215 to 250 uV) is led by the CF output switch and the az switch, which the OTA does not set.

## Fix

- The first stage carries twice the current (tail 96u, input pair 80u, load and its cascodes twice as wide, at the same densities), and the Miller capacitor is 1.95 pF. The bandwidth stays about the same, and the readout term falls to 271 to 295 uV.
- The zero resistor is twice as wide (half the resistance), which took about 30 uV off the readout term. Four times as wide left 53 deg of phase margin in az at fast_hot, so it was not kept.
- `noise` now reads 391, 394 and 396 uV at tt, slow_cold and fast_hot, and `loop` at least 61 deg (schematic, `signoff sim` of `noise`, `ota` and `loop` at each corner). The OTA draws 134 uA at tt in the `ota` bench.
