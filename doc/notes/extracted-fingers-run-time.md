# Whole-column runs slowed by the drawn cds_amp's fingers

A whole-column `cal` at fast_hot (`signoff sim signoff/column.toml cal --corner fast_hot --samples 0 -j 1`) took 198 CPU seconds with the extracted cds_amp and trim array, against 121 s with their schematics. PSP's evaluation is about 80% of such a run.

## Cause

Magic writes one MOS instance for each finger. The schematic's `xcfo0_n ... w=64u l=1u ng=16` becomes 16 instances of w=4u, each with its own as, ad, ps and pd, so the extracted cds_amp has 277 PSP instances where the schematic has 71. The trim array has no parallel fingers (32 instances either way).

## Fix

`layout/merge_fingers.py` merges the fingers that share gate, bulk, model and every parameter but the diffusion, with the same pair of diffusion nets in either order. They become one instance with m copies, each given the mean as, ad, ps and pd of the fingers, and a finger listed with drain and source swapped adds its as to the drain side. A finger whose as is 0 is kept as drawn, because the kit's wrapper then puts its own estimate in place of its diffusion. The cds_amp goes from 277 to 81 instances. `make layout` builds `build/extracted/cds_amp.merged.spice`, which `signoff/column.toml`, `signoff/crossings.toml` and `signoff/cds_amp.toml` simulate.

We first merged the fingers into ng, as the wrapper's comments suggest. That netlist read 0.18 mV of trimmed offset and -1.48 mV untrimmed, against 0.40 and -0.91 mV from Magic's. The kit's model card sets the outer fringe capacitance of a finger to cfrw = 2e-16/ng (1e-16/ng for the PMOS), so a 16-finger switch merged into ng=16 keeps a sixteenth of the fringe that its 16 single fingers carry. The ng form also moved the operating point (78 uV on out in the side-by-side deck below), which the fringe alone does not explain, and we did not trace it further. As m copies, each copy keeps ng=1 and PSP sees the same device as Magic's fingers.

The trim array keeps Magic's netlist. Merging saves nothing there, and its planted open unit fails the match that `signoff extract` runs, so no merged netlist of it could be built.

## Equivalence

The `cal` runs below are at fast_hot on the extracted layout. The first four are on the drawing before the xfer inverter was widened to 2 and 4 um, the last four after.

| Netlist of the cds_amp | reltol | offset_mv | untrimmed, mV | code | gain | cpu_s |
|---|---|---|---|---|---|---|
| Magic's | 1e-4 | 0.396 | -0.908 | 130 | 0.87449 | 198 |
| Magic's, devices in reverse order | 1e-4 | 0.399 | -0.905 | 130 | 0.87449 | 199 |
| fingers merged into ng | 1e-4 | 0.178 | -1.482 | 130 | 0.87449 | 117 |
| fingers merged as m copies | 1e-4 | 0.407 | -0.897 | 130 | 0.87447 | 119 |
| Magic's | 1e-4 | 0.5753 | -0.0767 | 129 | 0.87424 | 207 |
| fingers merged as m copies | 1e-4 | 0.5739 | -0.0781 | 129 | 0.87425 | 124 |
| Magic's | 1e-5 | 0.56601 | -0.08598 | 129 | 0.87425 | 340 |
| fingers merged as m copies | 1e-5 | 0.56612 | -0.08587 | 129 | 0.87425 | 198 |

- The 1 to 11 uV between the two netlists at the deck's reltol of 1e-4 is the simulator's. Reordering Magic's devices alone moved the offset by 3 uV, and at 1e-5 the two netlists agree within 0.11 uV.
- `half_step` (`signoff sim signoff/cds_amp.toml half_step`) reads 0.49494, 0.49938 and 0.48676 steps at tt, slow_cold and fast_hot with the merged netlist, against 0.49491, 0.49930 and 0.48674 with Magic's, in 5.8 instead of 10.0 CPU seconds for the three corners.
- Both netlists side by side in one deck at fast_hot, with the amplifier in auto-zero and reltol at 1e-7, give operating points within 2 nV and responses from vref to out within 1e-7 dB and 1e-6 degrees from 1 kHz to 10 GHz. Merged into ng, out moved by 78 uV and the response by up to 1 dB near 1.6 MHz.
