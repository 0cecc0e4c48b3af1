# Readout noise over the limit after the cascoded OTA

With the cascoded OTA and its Miller capacitor cut to 0.94 pF for settling, the `noise` bench read 475, 471 and 486 uV at tt, slow_cold and fast_hot (85 C, schematic), against 450 uV allowed. Before the change it read 417 to 420 uV.

## Cause

The readout term rose from about 300 to 378 to 397 uV. The OTA's integrated output noise in the transfer phase goes as kT over the Miller capacitor, so the smaller capacitor raised it by the square root of 1.6. A per-device `.noise` run at tt put the input pair first, then the cascoded mirror load, the zero resistor and the second-stage source. The summing-node reset term (about 215 to 250 uV) is led by the CF output switch and the az switch, which the OTA does not set.

## Fix

- The first stage carries twice the current (tail 96u, load and its cascodes twice as wide, at the same densities), and the Miller capacitor is 1.95 pF, so the bandwidth stays about the same.
- The input pair is 40u/0.5u. An 80u/1u pair read 383 to 389 uV, but its gate current onto the floating summing node doubled with its area and the `hold` row failed at fast_hot (0.239 mV). At 20 um2 of gate it reads 0.189 mV.
- The zero resistor is twice as wide (half the resistance), which took about 30 uV off the readout term. Four times as wide left 53 deg of phase margin in az at fast_hot, so it was not kept.
- `noise` now reads 395, 402 and 395 uV at tt, slow_cold and fast_hot, `loop` at least 69.7 deg, `ota` at least 73.4 dB and `settle` 162 ns at slow_cold (schematic, `signoff sim` of each bench at each corner). The column draws 154 uA at tt (`line`, with an earlier 80u pair; the pair's current is the same).
