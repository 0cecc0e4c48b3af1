# First DRC run of the trim array layout

The first run of the kit's deck on `layout/trim_array.py` (`signoff run signoff/trim_array.toml --only drc,lvs`) found five kinds of error. LVS matched from the first run.

## Cause

- MIM.f: each of the 322 units, dummies included, failed the minimum MIM area of 1.30 um2. The kit's smallest MIM, 1.14 um square as in `spice/trim_array.py`, has 1.2996 um2, because the deck counts in 1 nm units and does not round.
- M2.b: a riser's via pad and a gate drop's via pad 0.345 um apart on the same 0.2 um track left a notch of 0.055 um above and below the track (16 places on the PMOS gate tracks). The vss riser's pad and the next slot's source drop did the same on the vss track (14 places).
- M1.b, M1.d: the vss riser of bit 7 sat at the end of the substrate tie, so its Metal1 pad stuck out of the tie's Metal1.
- M4.d: a plate track of one unit whose trunk ran close by was 0.54 um long, with 0.108 um2.

## Fix

- The units are drawn 1.145 um square, the next grid step, with 1.311 um2. The unit grows by 0.9% (2.150 fF against 2.132 fF at tt), which signoff's LVS accepts. The schematic still has 1.14 um.
- The p riser moved to 1.9 um within its slot, and the vss riser to the slot's edge, where its pad merges with the next slot's source drop.
- The tie and the supply tracks reach 0.5 um past the last slot.
- Every plate track is at least 0.75 um long.

DRC has been clean since.
