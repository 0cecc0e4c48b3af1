# Readout noise over its limit with slow transistors and fast passives

slow_cold carries the largest MIM and so the smallest kT/C. With ss transistors at 1.08 V and 85 C but the MIM and resistors at bcs, the `noise` bench read 457 uV against 450 uV, in a run that also fell back on a transient operating point. Once the operating point converged (see the note on the readout noise operating point) the same crossing read 452 uV (schematic, `signoff/crossings.toml`).

## Cause

The follower and sink noise that a hold capacitor samples goes as kT over the column capacitance, and at bcs the column carries only about 1.4 pF while a sample is taken. At that crossing the follower term was 144 uV at the pixel node. Its largest parts at the column were the follower (81 uV), the sink (65 uV) and the triode resistor of the nbias filter (51 uV). The filter's corner near 80 kHz let through the part of the resistor's noise that lies above the double-sampling corner of a 2.5 us line.

## Fix

- `col_sink` carries a 1.5 pF cap_cmim from the column to vss, which doubles the column capacitance while a hold capacitor samples. The follower term at the crossing fell from 144 to 117 uV.
- The nbias filter's gate capacitor is twice as wide (W=20u L=10u), which halves the filter's corner. The follower term fell to 103 uV. Bias start-up to 2 % now takes 8.1 us at slow_cold, within the 20 us limit.
- The crossing reads 440 uV and is kept as a row of `signoff/crossings.toml`, with ff at 1.08 V at -20 C and 85 C and ff at 1.32 V and 85 C with wcs passives beside it (347 to 430 uV).

The remaining margin is small because the OTA's readout and summing-node reset terms make up about 415 uV of the 440 uV at this crossing.
