# Hold nodes coupled in the first sampler layout

The first drawn sampler placed the eight hold units side by side in two rows, ran the hr and hs trunks on TopMetal2 2 um apart in the channel, and let a top plate whose trunk lay beyond the other one cross under that trunk on TopMetal1. DRC and LVS were clean, but the extraction (`signoff extract signoff/sampler.toml sampler`) coupled hr to hs by 11.2 fF and col to hr and hs by 2.1 fF each.

The first bench of the drawn sampler sampled one column level twice, with hs arriving from the other end of the range, 0.75 V away. The held difference missed the column by 5.45 mV at tt on the extracted layout, against 0.019 mV on the schematic. hr holds while hs moves, so it follows hs by the ratio of the coupling to its 1.5 pF.

## Cause

Magic extracts fringe coupling up to 8 um from an edge. Three parts of the layout were within that reach of the other hold node:

- the TopMetal1 edges of neighbouring top plates, 2.9 um apart, where an A unit sits beside a B unit;
- the two TopMetal2 trunks along the whole array;
- the crossings of a TopMetal1 tab under the other trunk, and each trunk's edge beside the top plates of the other net in the row next to it.

col reached hr through the output riser, which ran 0.6 um from col's riser through the channel.

## Fix

Each step was checked by extraction (hr to hs coupling, extracted, tt):

| Change | hr to hs |
|---|---|
| first cut | 11.2 fF |
| TopMetal2 shield at vss between the trunks, the two rows' tabs 10.5 um apart, col's riser 2 um from the output instead of 0.6 um | 6.2 fF |
| TopMetal1 shields at vss between the columns and at both ends | 2.8 fF |
| crossing tabs dip to Metal2 under a Metal4 shield tied to the bottom-plate trunk that they cross, channel widened from 12 to 16 um | 1.3 fF |
| TopMetal2 shields between each trunk and the row beside it, switch output track between vss and vdd, col's riser 3.8 um from the output | 0.69 fF |

col to hr fell to 0.62 fF. The area grew from 5,421 to 6,512 um2. The bench now steps the column by the full-scale swing of 0.25 V and puts a settling line between the two ends of the range, as the column does. Its worst step error on the extracted sampler is -0.342 mV (fast_hot), inside the 0.5 mV of the row. The schematic's worst at the same corner is 0.192 mV.
