# First DRC runs of the sampler layout

The kit's deck found three kinds of error while the sampler was drawn. LVS matched from the first run.

## Cause

- M2.d, M3.d, M4.d: a via stack put a 0.29 um pad on each metal between its first and last cut. Such a pad stands alone and has 0.084 um2, under the 0.144 um2 that these metals need.
- TV2.c: the TopMetal1 shields between the hold columns were 1.64 um wide, the minimum width, so a TopVia2 of 0.9 um on them had 0.37 um of TopMetal1 on each side instead of 0.5 um.
- M4.c1: the Via3 that ties the Metal4 shield over a dipping tab to a bottom-plate trunk was put on the trunk of the unit's own bottom plate, which that shield does not cover. The cut had no Metal4 around it, and the shield floated.

## Fix

The pads between two cuts of a stack are 0.4 um square. The shields are 1.9 um wide, and the array moved 0.2 um to the right to keep the first one 1.64 um from the top plate of the switch's bottom-plate capacitor. Each dip's shield is tied to the other bottom-plate trunk, the one that it crosses. DRC has been clean since.
