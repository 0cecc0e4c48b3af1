# Readout noise taken from an amplifier stuck at a rail

The `noise` bench read 437 uV at slow_cold and 85 C, and ngspice reached its operating point there only by its transient fallback. The readout term was 302 uV at that corner and 115 uV at tt, so the fallback looked like the cause of the high figure.

## Cause

The transfer-phase copy of the amplifier has a floating summing node, which the bench tied to the output through a noiseless 1 TOhm resistor. At 85 C tens of pA of junction leakage reach that node, and across 1 TOhm they ask for volts. Where the operating point did converge it was wrong. At tt and 85 C it put x at 0.85 V and out at 0.05 V, so the OTA sat at a rail with little gain, and the 115 uV readout term came from that dead amplifier. Where the operating point failed, the transient fallback stopped near the real bias (out at 0.43 V), and its figure was close to the true one.

With a 1 GOhm or a 100 MOhm path, out sits within 12 mV of vref, the operating point converges at every corner and crossing, and the readout term reads 297 to 322 uV at every corner at 85 C (schematic). The term does not move between 10 MOhm and 1 GOhm (316.7 and 315.5 uV at tt), because the path's pole lies far below the double-sampling weight. The high readout term is therefore a property of the OTA and not of the bench. Its largest sources are the input pair (114 and 122 uV at the output), the OTA's own bias diode (104 uV) and the output current source (84 uV).

The whole-column benches failed their operating point at slow_cold for another reason. The controller starts with shr and shs low, so the top plates of both hold capacitors float. The `line` run at slow_cold stopped with 'timestep too small' inside the fallback once the pixel changed (see the note on the pixel gain near reset).

## Fix

- The transfer phase of `noise` closes the summing node's DC path through 100 MOhm (noisy=0), which holds out within a few mV of its bias.
- `benches/lib/column_bench.sp` ties each hold capacitor's top plate to vref through 1 TOhm (noisy=0). Within a line this moves a held sample by well under 1 uV. `cal`, `settle` and `cal_ramp` share that file, while `compare` has its own deck and was not changed.
- Every `noise` run at the three corners and at the crossings, and every `line` and `inl` run listed in the design review, converges without the fallback.

The noise aim of 405 uV at 85 C can't be reached from the pixel, the sink and the bias alone. The readout and summing-node reset terms of the OTA add up to about 390 uV at tt and 85 C.

A later clean-up took the two paths to vref out again, on the reasoning that the 1 TOhm shunt on every node (`rshunt`) already gave the hold plates a DC path. `line` at ss, 1.08 V and 85 C with wcs passives then failed its operating point and crawled in the transient fallback for 17 CPU minutes. An operating-point deck at that crossing failed without the paths and converged with them, because the shunt to ground leaves hr and hs wherever the switch leakage puts them. The paths to vref are back.
