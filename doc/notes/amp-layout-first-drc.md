# First DRC and LVS runs of the amplifier layout

The kit's deck found six kinds of error while the cds_amp was drawn, and LVS found one open gate. Each was mended in `layout/amplifier.py` and checked with `signoff run signoff/cds_amp.toml --only drc,lvs`.

## Cause

- MIM.f: the six half-step units were drawn at the trim array's 1.14 um square, 1.2996 um2, under the 1.30 um2 that the deck asks of one MIM.
- NBL.a: the n-well of the PMOS row is tall enough (4.6 um) for the deck to derive an n-buried layer from it, shrunk by 1 um. The kit's ntap1 of 1 x 1 um draws its own buried layer, and the two met in corners narrower than 1 um.
- Gat.b and an open gate (LVS: cal_late and xfer_b unmatched): the PCell draws xhalf_ref (0.15/2 um) as a dogbone whose poly ends 0.105 um past the activ, not 0.18 um. The gate strap started 0.17 um out and left a gap of 0.065 um.
- M2.b: two via pads on one 0.2 um track, 0.12 um apart, left a notch.
- M2.d, M3.d: a track or riser with a single via was shorter than 0.144 um2 of metal.
- TM1.a, TM1.b: the PCell's top plate of a small MIM is 1.27 um wide. Where it joined a wider TopMetal1 piece, the plate's part outside it was a neck under 1.64 um, and the half_mid line left a notch of 1.49 um beside the merged plates.

## Fix

- The half-step units are 1.145 um square, the trim unit, which meets MIM.f.
- The n-well ties are as tall as the PMOS row, so their buried layer covers the derived one along the whole height.
- The gate strap reaches 0.03 um past a finger that ends short of 0.17 um, and strip and finger places are read from the PCell's own shapes.
- Tracks are 0.29 um wide between pads closer than 0.6 um, and every track and riser is at least 0.8 um long.
- The merged top plates are 1.64 um wide, the x plate's strap covers the whole plate, and the half_mid line lies 1.69 um from the plates.

DRC and LVS have been clean since, and `layout/rules.py` passes all 12 checks.
