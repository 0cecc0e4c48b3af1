# Hold load mismatch at transfer

With the extracted sampler in the schematic column, the `supply_step` bench left -5.19 mV at the pixel node at slow_cold, against the 2 mV of the row. The trim is found at 1.08 V and read after the supply steps to 1.32 V.

## Cause

At transfer hs joins the summing node x and brings with it the charge on every capacitance from hs to a fixed node. hr is driven to vref, and only its coupling to br reaches x. The two loads were far apart in the extraction (`signoff extract signoff/sampler.toml sampler`):

| Load | Extracted |
|---|---|
| hs to vss | 36.85 fF |
| hs to vref | 6.42 fF |
| hs to the signal switch's nodes | 0.35 fF |
| hs to fixed nodes, total | 43.61 fF |
| hr to br | 6.52 fF |

The 37 fF between them carries a charge set by the column's common-mode level, and that level follows vdd because the pixel resets to vdd. A supply step therefore moves the trimmed offset. A test capacitor from hr to br in the column bench confirmed it (slow_cold, schematic column with the extracted sampler, offset at the pixel node):

| Test capacitor | Offset |
|---|---|
| 0 fF | -5.19 mV |
| 20 fF | -2.09 mV |
| 40 fF | +0.97 mV |

## Fix

A cap_cmim of 4.9 um square (XCRESETPAR, 36.8 fF) from hr to br was added to spice/sampler.sp and drawn beyond the last column of the hold array, on the hr and br trunks and between the vss shields of their half of the channel. Its size was set by extraction:

| Load | Before | After |
|---|---|---|
| hs to fixed nodes | 43.61 fF | 43.61 fF |
| hr to br, wiring | 6.52 fF | 6.85 fF |
| hr to br, with XCRESETPAR | 6.52 fF | 43.65 fF |
| hr to hs | 0.69 fF | 0.69 fF |
| col to hr, col to hs | 0.62 fF | 0.62 fF |

The capacitor adds 2.1 fF from hr to vss and 2.6 fF from br to vss, and leaves hs, vref and col as they were. The sampler still passes DRC, LVS and `step_error` (worst -0.297 mV, fast_hot, extracted). The `supply_step` bench now reads +1.11 mV at slow_cold (`signoff sim signoff/column.toml supply_step --corner slow_cold --samples 0 -j 1`, schematic column with the extracted sampler), against -5.19 mV before.

About half of the residual is the capacitor's corner. slow_cold takes the kit's wcs capacitors, whose MIM is 10% above nominal, so XCRESETPAR is 40.4 fF there while the extracted wiring stays as it is. hr to br then exceeds the load of hs by about 3.6 fF, which the slope of the test above (0.155 mV/fF) puts at +0.56 mV. At the bcs corner the same capacitor falls short by about the same amount. The other half was already in the test, whose offset crosses zero near 33.5 fF of added capacitance rather than the 37.1 fF that matches the loads.
