# Summing-node wire load from a floorplan of the CF and trim arrays

The summing node x sits on the top plate of every CF and trim unit. In the kit's cmim PCell the PLUS pin is the TopMetal1 plate that reaches the MIM through its vias, and the MINUS pin is the Metal5 bottom plate, which encloses the MIM by 0.6 um (MIM.c). `spice/cds_amp.sp` and `spice/trim_array.sp` already put x on PLUS, and the floorplan keeps it there. The bottom plate faces everything below it (7.1 aF/um2 to the substrate, 10.0 to a Metal1 plane, 67 to Metal4, and 28 to 50 aF/um at its edges), and every other unit's TopMetal1 pad would fringe onto it. The top plate is screened from below by its own bottom plate. With x on top, all x plates can also merge on TopMetal1, so only the Metal5 plates set the trim pitch. With x on the bottom plate, the TopMetal1 pads of different bits would need TM1.b (1.64 um) between them, for a pitch of 3.28 um instead of 2.58 um.

## Floorplan

- The trim array holds the 255 binary units in 15 rows of 17, bit 0 in the centre. The pitch is 2.58 um, which is MIM.a (1.14) plus two MIM.c (0.6) plus M5.e (0.24, plates wider than 0.39 um). MIM.b (0.6) does not bind. TopMetal1 lines of TM1.a (1.64 um) at this pitch would leave gaps under TM1.b, so the grid that joins x closes into one TopMetal1 sheet of 42.5 x 37.4 um. A ring of dummies surrounds it, with their top plates joined by a vss TopMetal1 line at TM1.b from the sheet (block 51.0 um wide).
- CF is four 15.76 um units in 2 x 2 at a 17.56 um pitch (M5.f gives 0.6 um between plates this wide), inside a ring of 12 dummies of the same size at vss (block 70.2 um). The PCell's 15.12 um top plates are merged across the centre into one 32.7 um plate of x, which lies 2.44 um from the dummies' top plates.
- Below both arrays, Metal4 carries the bottom-plate wiring and is otherwise filled at vss. Nothing is drawn above x.
- x leaves each array on a 2 um TopMetal2 strap across the dummy ring, because a TopMetal1 strap does not fit between two dummies' top plates with TM1.b on both sides.
- The OTA and the switches lie in a strip along the side that both arrays share with it. The route is Metal3, 0.3 um wide, between vss Metal3 lines 1 um away, over a vss Metal1 plane, which gives 106 aF/um. It is 110.6 um long: a trunk from the trim array's exit to the CF's exit (half of each block plus a 5 um vss strip, 65.6 um), 10 um down to the input pair, 20 um along its 2 x 8 gate fingers and end dummies, and 5 um to each of the az switch and the two transfer switches.

## Estimate

`python3 sizing/summing_node_wire.py` (kit at `$PDK_ROOT/ihp-sg13g2`) gives 101.5 fF from x to fixed nodes:

| Part | fF | What it is |
|---|---|---|
| trim_sheet_over_plates | 42.1 | sheet over the Metal5 margins of the 255 bottom plates |
| trim_plate_edges | 10.5 | bottom-plate edges fringing up into the sheet, up to the next plate 0.24 um away |
| trim_sheet_edge | 19.4 | sheet edge against the vss ring line (13.1 sidewall, 6.4 fringe) |
| trim_sheet_over_gaps | 5.3 | sheet over the gaps between plates, to Metal4 |
| trim_exit | 0.4 | TopMetal2 strap across the ring, 4.2 um |
| cf_plate_edge | 9.6 | merged CF plate against the dummies' top plates, and its fringe beyond its own plates |
| cf_plate_over_gaps | 0.8 | merged plate over the plate gaps at the centre |
| cf_exit | 1.8 | TopMetal2 strap across the dummy ring, 20 um |
| route | 11.8 | 110.6 um of shielded Metal3 |
| total | 101.5 | |

The figures rest on the nominal section (`variants ()`) of Magic's `libs.tech/magic/ihp-sg13g2-extract.tech`: TopMetal1 over Metal5 42.7 aF/um2, TopMetal1 edge onto Metal5 65.9 aF/um, Metal5 edge onto TopMetal1 36.4 aF/um, TopMetal1 sidewall 162.2/(s + 0.343) aF/um, Metal3 over Metal1 23.1 aF/um2 with 37.0 aF/um of fringe and 37.7/(s - 0.045) aF/um of sidewall. Each edge's fringe is spread over distance as Magic spreads it and is cut off by the next shape on its own layer. The rules come from the KLayout DRC documents (`main_rules.md`, `extra_rules.md`), and the unit model (1.5 fF/um2 and 40 aF/um, 2.13 fF for the trim unit) from the kit's ngspice capacitor libraries. As a check, Magic 8.3.629 extracted the same shapes drawn as plain rectangles, in a one-off run whose files are not kept: a 6 x 6 patch of the trim array read 5% below the script, the CF block 3% below, and a shielded Metal3 line within 1%.

The two largest parts are the sheet over the plate margins and the sheet edge. Moving the ring's vss line out to 4 um would save about 5 fF. The sheet over the margins also adds 0.21 fF to each trim unit toward its own plate, so the trim step and range grow by about 10% (about 0.63 mV at the output instead of 0.57 mV).

Not included: the unit capacitors themselves, the input pair's gate and the switches' junctions (all in the device models), the via stacks at the exits and taps, metal inside the OTA and switch cells, wire resistance and the tables' corner sections. x also couples 6.9 fF to CF's own plates. At gain 1 these follow out and add 0.5% to CF. At gains 2 and 4 the idle units' share sits at vref, so up to about 5 fF more is on fixed nodes at gain 4.

## Half-step node

We take the network as a row beside the trim array. Its five units on half_mid stand at the array's pitch under a TopMetal1 strip of half_mid, over a vss Metal1 plane with Metal2 to Metal4 cleared. The unit on x stands at the end of the row, with its top plate three TM1.b from the strip and its bottom plate reaching the strip by a Metal5 tab. The reset switch is 5 um away on shielded Metal3. The same script gives 3.2 fF on half_mid beyond the six unit models:

| Part | fF |
|---|---|
| strip edge fringe | 1.63 |
| strip over the five bottom plates' margins | 0.54 |
| reset switch drain | 0.53 |
| x unit's bottom plate | 0.24 |
| tab | 0.22 |
| bottom-plate edges under the strip and gaps | 0.07 |

At about 0.035 steps per fF this moves the compare decision point by about 0.11 steps, which is close to the whole margin of the `compare_decision_point` row (-0.125 against ±0.25 steps, review N4). About a sixth of it lands on half_plate and pulls the other way. Half of the total is the strip's edge fringe, which grows with the number of units. The network of N4 (1, 12 and 11 units) drawn the same way would carry about 11 fF at 0.01 steps per fF, so scaling it up does not by itself win back margin. The unit on x also couples only 0.11 fF to x outside its model, while every binary unit gains 0.21 fF under the sheet, and this lowers the half step by about 0.02 steps unless that unit sits under the sheet too.

Every bench now carries 100 fF on x in place of the 15 fF estimate (cw_x in `spice/column.sp`, the noise bench's copies, and the `compare`, `loop`, `hold`, `offset_spread` benches and the model's decks). The 3 fF on half_mid was not added to the schematic. It is left to the drawn amplifier's extraction, on which review N4 judges the decision point.
