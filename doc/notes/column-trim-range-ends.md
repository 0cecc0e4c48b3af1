# Trim range never reached on transistors

No bench took the search near either end of its range. Mismatch leaves codes of about 116 to 148 (`cal`, 10 samples at tt), and the nominal runs end at code 130. A column whose plates for bits 6 and 7 were swapped at the array would therefore pass every row of the column.

## Why the mismatch runs cannot see a swap

Outside transfer the plates sit at mid-scale (code 128), and at transfer they move to the kept code, so only the difference between the two codes reaches x. With bits 6 and 7 swapped, mid-scale puts the 64-unit plate at vss instead of the 128-unit one. Worked through the search, the swapped array then gives a charge of code - 128 for codes 128 to 191, code - 64 for codes 0 to 63, and other values above and below. The search still lands on the right charge for any offset from -64 to +63 steps, only with another code (for example code 5 instead of 69). It fails only beyond that, where the swapped array cannot reach. A bench offset of 60 steps, the first choice for this case, is therefore not enough, and the new bench uses 100 steps either way.

## Bench

`benches/cal_range.sp` is the `cal` deck with one bench capacitor added on x. It is driven by a copy of xfer through 1 kOhm, so its charge arrives at every transfer and stays through compare mode, as an offset of the column would. Its size is `inject_steps` trim units swung by vref against the xfer swing of vdd (0.71 fF a step at 1.2 V). The row `offset_after_trim_range_ends` of `signoff/column.toml` holds the offset after trim to 2 mV at tt with `inject_steps` at -100 and +100. The design is unchanged. The deck has the length of `cal`, and each run took about 100 CPU seconds.

## Results

`signoff sim signoff/column.toml cal_range --corner tt --samples 0`, sampler extracted, other blocks schematic, controller event-driven.

| inject_steps | Offset after trim | Residual | Code |
|---|---|---|---|
| -100 | -0.159 mV | -0.24 steps | 29 |
| +100 | +0.105 mV | +0.16 steps | 230 |

## Swapped bits

The test bug below was applied to a scratch copy, and the same bench was run there, with 60 steps as well (`--at inject_steps=-100,100,-60,60`). Its first lines say that it is a deliberate test bug. It is not part of the project.

```
--- a/spice/column.sp
+++ b/spice/column.sp
@@ -41,1 +41,1 @@
-xtrim x vref p0 p1 p2 p3 p4 p5 p6 p7 vdd vss trim_array
+xtrim x vref p0 p1 p2 p3 p4 p5 p7 p6 vdd vss trim_array
```

| inject_steps | Offset after trim | Code | Row |
|---|---|---|---|
| -100 | +22.4 mV | 0 | missed |
| +100 | -25.3 mV | 191 | missed |
| -60 | -0.34 mV | 5 | met |
| +60 | +0.10 mV | 190 | met |

The row fails on the swapped copy at both ends, as it should. At 60 steps the swapped copy passes, which confirms the reasoning above. The untrimmed offsets printed for the swapped copy are not meaningful, because the measurement takes the code with the design's bit weights.

The row runs at tt alone. A fault entry for the swap was not added, to keep the CPU time of CI where it is.
