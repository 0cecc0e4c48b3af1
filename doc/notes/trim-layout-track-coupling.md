# x coupled to the plate tracks in the first trim array layout

The first DRC-clean trim array had Metal5 plates of 3.05 um, 0.25 um apart, and ran the plate tracks of each row on Metal4 under them, with Metal3 trunks from the drivers. x, on TopMetal1 lines over the rows, had no shield between it and the tracks.

Magic's extraction (`signoff extract signoff/trim_array.toml trim_array`) gave x 0.383 fF of wiring to plate7 for each unit of bit 7, and 0.393 fF on average for the units of bits 0 to 6. The step at code 128 compares 128 units with 127, so that difference of 0.010 fF a unit came to -1.22 fF there. From the extracted capacitances the step missed one trim step by -0.48 steps, against the 0.5 of the row.

## Cause

x reaches down through the gaps between the plates to the tracks below. In each row the tracks are stacked in the order of their bits, so bit 7 always took the outer track, outside the TopMetal1 line, and the lower bits the tracks under it. The shield below took 0.88 fF of the 1.22 fF away.

The rest comes from the sites at the edges, which have less of x's TopMetal1 around them, and from the spine of x down the centre column. Bit 7 holds all four corners. The probe below put bit 0, whose unit is alone on its plate, in one site after another and read x to plate0 from the extraction:

| Site of the one unit of bit 0 | x to plate0, Metal4 tracks | with the Metal4 shield |
|---|---|---|
| centre, under the spine | 0.482 fF | 0.449 fF |
| inside the array | 0.406 fF | 0.384 fF |
| edge column | 0.338 fF | 0.314 fF |
| edge row | 0.350 fF | 0.348 fF |
| corner | 0.291 fF | 0.287 fF |

## Fix

- The tracks moved to Metal3 and the trunks to Metal2. A Metal4 sheet at vss covers the array, with an opening of 1 um around each via stack from a track to its plate.
- The plates went back to the PCell's own 2.35 um, the 0.6 um around the MIM that MIM.c asks for. With the shield in place the wider plates no longer hid anything, and their rims under the TopMetal1 lines were wiring from x to the plates.

| Layout | x to plates | x to vss | Step at code 128, tt |
|---|---|---|---|
| 3.05 um plates, Metal4 tracks | 98.94 fF | 18.64 fF | -0.48 steps, from the capacitances |
| 3.05 um plates, Metal4 shield | 96.60 fF | 25.75 fF | -0.129 steps, simulated |
| 2.35 um plates, Metal4 shield | 62.39 fF | 45.54 fF | -0.075 steps, simulated |

The simulated figures come from `signoff sim signoff/trim_array.toml trim_binary --corner tt` on the extracted array. The dummy ring and the stripes of x were not changed.
