# Layout

Three blocks of the column are drawn: the sampler, the cds_amp with its OTA, and the trim array. Each is drawn by a short gdstk script that places the kit's PCells (nmos, pmos, nmosHV, cmim, rppd, ptap1, ntap1, each drawn alone by the klayout module) and wires them with explicit rectangles: `layout/sampler.py`, `layout/amplifier.py` (which places the cell of `layout/ota.py`) and `layout/trim_array.py`. `make layout` writes the GDS files under `build/layout/`, which are never committed, and runs our rule script on each. Each block has a configuration of kind analog (`signoff/sampler.toml`, `signoff/cds_amp.toml`, `signoff/trim_array.toml`) that judges DRC, LVS and one row on the extracted block, and every whole-column bench of `signoff/column.toml` and `signoff/crossings.toml` simulates the three extractions (capacitance only).

| Block | Size | Area | Devices |
|---|---|---|---|
| sampler | 139.54 x 50.06 um | 6,985 um2 | 2 bootstrapped switches, 8 hold units and 1 matching capacitor |
| cds_amp | 123.48 x 162.71 um | 20,092 um2 | OTA, 4 CF units, their switches and drivers, az and transfer switches, half-step network |
| of which the OTA | 107.55 x 61.85 um | 6,652 um2 | 22 devices of `spice/ota.sp` |
| trim_array | 62.75 x 66.11 um | 4,148 um2 | 255 units, 67 dummies, 8 plate drivers |

The pictures are generated from the GDS files by `layout/picture.py` (`make picture`) with the kit's layer colours. They show the drawn layouts, not a simulation.

## Sampler

![Sampler layout](sampler_layout.png)

The sampler holds both bootstrapped switches, the 4 + 4 hold units of C_R and C_S, and a small capacitor that matches the load of the two hold nodes at transfer.

### Floorplan

The hold units lie in two rows of four, with a routing channel of 16 um between them. Row 0, below the channel, reads A B B A, and row 1 above it reads B A A B, where A is a unit of C_R (hr to br) and B a unit of C_S (hs to vref). Both capacitors therefore share the centroid of the array, and each has two units at the ends of a row. Every unit is a cap_cmim of 15.76 um square, as in the schematic.

The two switches sit to the left of the channel, mirrored about its centre line: the reset switch below it and the signal switch above it. Each switch has a row of eight NMOS over a substrate tie, a row of four PMOS in two n-wells, and its boost and bottom-plate capacitors beside the transistors. The PMOS whose bulk is `top` (XCHARGE, XTRANSFER, XRELEASE) share an n-well tied to `top`, and XPINV has its own n-well tied to vdd, 2.3 um away.

The channel holds the routing of the hold nodes:

- hr and hs run on TopMetal2 trunks of equal length, 8 um apart and symmetric about the centre line. Each unit's top plate reaches its trunk by a TopMetal1 tab and a TopVia2.
- A top plate whose trunk lies beyond the other net's trunk dips to Metal2 under a Metal4 shield and comes back up past it. Two units of each net dip, so hr and hs have the same tabs, dips and crossings.
- br and vref run on Metal3 trunks. Each bottom plate reaches its trunk by a Metal5 tab.
- Three TopMetal2 lines at vss lie between the two trunks and between each trunk and the row beside it, and TopMetal1 lines at vss lie between the columns and at both ends. They are tied to the vss line that crosses the channel on Metal3.

The shields and the dips were added after the first cut coupled hr to hs by 11 fF (see the engineering note "Hold nodes coupled in the first sampler layout").

A cap_cmim of 4.9 um square (XCRESETPAR, 36.8 fF) from hr to br lies beyond the last column, 2 um from its TopMetal1 shield. The hr trunk runs on over it and lands on its top plate by a TopVia2, and the br trunk runs on under it to a Metal5 tab on its far side. It sits in the half of the channel that belongs to hr and br, between the TopMetal2 shields at 0 and 8 um, which are drawn out past it, so hs, vref and col do not see it. At transfer hs joins the summing node with its whole load to fixed nodes, while hr is driven to vref and reaches the node only through its coupling to br. The capacitor gives hr to br the same load (see the engineering note "Hold load mismatch at transfer").

### Results

All figures come from the extracted layout (Magic, capacitance only) unless a row says otherwise. They were made by `signoff run signoff/sampler.toml` (signoff 1.6c), which ended SIGNOFF PASS in 9 s, and by `signoff extract signoff/sampler.toml sampler`.

| Item | Result |
|---|---|
| Size | 139.54 x 50.06 um, 6,985 um2 |
| DRC, kit KLayout deck and maximal rule set, one thread | no violation |
| LVS against spice/sampler.sp and spice/bootswitch.sp | matched |
| Wiring capacitance of the whole sampler | 248 fF |
| Planted fault (the far via of each dip dropped) | caught by LVS: 4 hold units left off their trunks |

Wiring capacitance of the ports, summed over every coupling that Magic reports:

| Net | Total | Largest parts |
|---|---|---|
| hr | 49.55 fF | 38.95 fF to vss, 6.85 fF to br, 2.09 fF to vref, 0.69 fF to hs, 0.62 fF to col |
| hs | 47.02 fF | 36.85 fF to vss, 6.42 fF to vref, 2.10 fF to br, 0.69 fF to hr, 0.62 fF to col |
| br | 47.10 fF | 30.71 fF to vss, 7.44 fF to vref, 6.85 fF to hr |
| vref | 44.02 fF | 28.07 fF to vss, 7.44 fF to br, 6.42 fF to hs |
| col | 5.35 fF | 2.95 fF to vss, 0.62 fF each to hr and hs |

Most of the load of hr and hs is the vss shields, which add about 3% to each 1.5 pF hold capacitor. The loads that matter at transfer are matched:

| Load | Extracted |
|---|---|
| hs to fixed nodes (36.85 fF to vss, 6.42 fF to vref, 0.35 fF to the signal switch) | 43.61 fF |
| hr to br (36.80 fF of XCRESETPAR, 6.85 fF of wiring) | 43.65 fF |

The capacitor's value is the kit's model for its drawn size (1.5 fF/um2 and 0.04 fF/um of perimeter). It was sized by extraction, and it also adds 2.1 fF from hr to vss, where it does no harm, because hr is driven at transfer. Note that it follows the kit's MIM corner (10% up at wcs, down at bcs) while the wiring does not, so the match holds exactly only for the nominal MIM. With the capacitor, the column's `supply_step` bench reads +1.11 mV at slow_cold, against -5.19 mV before (`signoff sim signoff/column.toml supply_step --corner slow_cold`, schematic column with the extracted sampler). The column's configuration simulates this extraction in place of spice/sampler.sp in every bench, and the estimated 20 fF loads on hr and hs were removed from the `sampler` bench.

#### Sampled step

The row of the sampler's own configuration, `step_error`, comes from `benches/sampler_match.sp`. The pixel follower is an 8 kOhm source, and each 1.2 us line holds the reset level for shr and the signal level for shs. A bright line steps the column by 0.25 V, the full-scale pixel swing at the column, and a dark line that follows it does not step at all. Both are run at the top (1.05 V) and the bottom (0.55 V) of the column's range. The figure is the held difference (hr - br) - (hs - vref), read 150 ns after shs opens, minus the column's own step between the ends of the two windows. It must lie within 0.5 mV, 0.2% of a full-scale line.

| Corner | Extracted, worst | Extracted, four lines (mV) | Schematic, worst |
|---|---|---|---|
| tt | -0.281 mV | -0.281, 0.145, -0.228, 0.143 | -0.076 mV |
| slow_cold | -0.267 mV | -0.267, 0.129, -0.245, 0.125 | -0.076 mV |
| fast_hot | -0.297 mV | -0.297, 0.164, -0.140, 0.165 | 0.224 mV |

The lines are, in order: bright and dark at the top, bright and dark at the bottom. The schematic column comes from `signoff sim signoff/sampler.toml sampler_match --schematic` at each corner. On a bright line the held reset sample follows the column and hs down through 0.62 fF and 0.69 fF, and a dark line after a bright one sees hs come back up. The rest is the level dependence of the charge that each switch injects, which the schematic shows too.

## Amplifier

![cds_amp layout](cds_amp_layout.png)

The cds_amp holds the OTA, the four CF units of the gain mode with their plate switches and drivers, the az T switch, the transfer switches, the half-step network, the gate filters and the control inverters. x and xa are separate ports, because a loop-gain bench opens the loop between them. The column joins them outside the block.

### OTA

The OTA's transistors stand in five rows on the left. From the bottom up, they are the mirror load with xbias_n and the cascode-bias replica, then the load cascodes with the second stage, the Miller switch, the equaliser and the comp inverter, then xsource, then the bias and tail row, and the input pair on top. Strips and gates drop on Metal1 to Metal2 tracks in the channels between the rows, and Metal3 risers join the tracks of a net. rzero stands beside the rows, and the 45 um Miller capacitor fills the right side. vss and vdd are Metal3 rails, 2.5 um wide, along the bottom and top edges. Every signal port leaves the top edge on a Metal3 stub.

- xin1 and xin2 are eight units of two 5 um fingers, A B B A A B B A, with a dummy unit at each end. They sit in their own n-well, tied to tail.
- xload1 and xload2, and xlcasc1 and xlcasc2, each read A B B A between two dummies at vss. The dummies have gate, source and drain on one net and are dropped by LVS.
- xsource and xtail are drawn in two halves with an n-well tie between them, and every NMOS row has substrate ties at its ends.
- inn rises 0.75 um from its gate track to its stub, 36 um from out and the clocks. An empty track lies beside inn and beside n1, and a vdd riser lies between the comp and eq risers (engineering note "Clock and first-stage coupling in the first OTA layout").

### Floorplan

- Four device rows lie at the bottom. They hold the gate filters with the output switches of units 0 and 1, the other output switches with the vref switches and the control inverters, the PMOS switches and inverters in one n-well, and the island row with the half-step, transfer and az switches. Each row has its gates on Metal2 tracks below it and its strips on tracks above it, with ties at most 12 um apart.
- The CF row above them reads D u2 u0 u1 u3 D, with dummies at vss at both ends, so units 0 and 1 share the centre and 0 + 1 match 2 + 3. Unit 0 alone, which carries the loop at gain 4, sits half a pitch off the centre.
- x joins the four top plates on a TopMetal2 trunk. It comes down between the half-step network and the array to the lowest Metal2 track over the island row, under a vss track, for xhs, xbrx and xazx_n.
- The half-step network is a column of six 1.145 um MIMs beside the left dummy: three to the plate, two to vss and the x unit at the top. Their half_mid plates merge on TopMetal1, whose line runs on the side away from x. Its extraction moves the half step from 0.464 to 0.495 trim steps at tt, within the block's row, so the network keeps its six units (engineering note "Half step on the drawn network").
- The OTA lies upside down over the array, so its stubs point down. Its inn stub (xa) ends 6.4 um above the x trunk.

### Results

The figures come from `signoff run signoff/cds_amp.toml` (signoff 1.6c, SIGNOFF PASS in 22 s on one core) and `signoff extract signoff/cds_amp.toml cds_amp`, on the layout as committed with this section. They are from the extracted layout (Magic, capacitance only) unless a row says otherwise.

| Item | Result |
|---|---|
| DRC, kit KLayout deck, one thread | no violation |
| LVS against spice/cds_amp.sp and spice/ota.sp | matched |
| layout/rules.py | 12 checks pass, N+ within 14.87 um of a tie |
| Wiring capacitance of the block | 922 fF |
| x | 24.8 fF: 16.3 to vss, 1.20 to 1.31 to each CF plate, 0.76 to the az switch's middle node, 0.74 to half_mid, 0.62 to hs, 0.61 to br |
| half_mid | 5.9 fF: 4.31 to vss, 0.74 to x, 0.70 to half_plate |
| xa | 7.95 fF, most of it inside the OTA: 3.20 to tail, 1.88 to vss, 1.22 to inp |
| out | 150 fF: 56 to vss, 19 to vdd, 15 to cf0, 10 to cf2 |
| OTA open-loop gain, extracted OTA alone (`ota` bench) | 77.93 / 80.54 / 73.60 dB at tt / slow_cold / fast_hot, within 0.01 dB of the schematic |

The block's row, `half_step`, comes from `benches/half_step.sp`. It holds x and out at vref with voltage sources, raises cal as in compare mode and reads the charge that the network puts on x, against one trim unit stepped by vref. It must lie between 0.4 and 0.6 trim steps.

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 0.495 steps | 0.464 steps |
| slow_cold | 0.499 steps | 0.469 steps |
| fast_hot | 0.487 steps | 0.441 steps |

## Trim array

![Trim array layout](trim_array_layout.png)

The 255 units are cap_cmim of 1.145 um square, the smallest square that meets MIM.f (1.14 um has 1.2996 um2 against 1.30). They lie on a 3.3 um pitch in 15 rows of 17, inside a ring of 67 dummy units with both plates at vss, which LVS drops. The eight plate drivers sit in one row below the array, in a 6 um slot for each bit, over a substrate tie and with an n-well tie in every slot.

- Every bit is point-symmetric about the centre unit, which is bit 0. The pairs are dealt along serpentine rows in the ruler sequence, so bit 7 is a checkerboard and the lower bits are spread evenly between its units.
- x runs on a TopMetal1 line along each row over the top plates, joined by a spine down the centre column. It leaves on the centre row to the right, where the dummy ring is open, over a Metal5 shield at vss.
- The bottom plates reach their drivers by Metal3 tracks under each row and Metal2 trunks. A Metal4 sheet at vss between the tracks and the plates keeps x off the tracks (engineering note "x coupled to the plate tracks in the first trim array layout").

The figures come from `signoff run signoff/trim_array.toml` (signoff 1.6c, SIGNOFF PASS in 16 s, the planted fault caught) and `signoff extract signoff/trim_array.toml trim_array`.

| Item | Result |
|---|---|
| DRC, kit KLayout deck, one thread | no violation |
| LVS against spice/trim_array.sp | matched, 287 devices and 12 ports |
| layout/rules.py | 12 checks pass, N+ within 3.22 um of a tie |
| Wiring capacitance of the block | 865 fF |
| x | 107.9 fF: 45.5 to vss, 62.4 to the plates (0.245 fF a unit) |
| Planted fault (one unit of bit 7 off its plate) | caught by `trim_dnl`, -1.26 steps at fast_hot |

The wiring from x to each plate adds 0.245 fF to every unit, so the extracted trim step is 12% above the schematic's (2.394 against 2.132 fF at tt, before the unit grew to 1.145 um), while the ratios between the bits hold. The block's row, `trim_dnl`, comes from `benches/trim_binary.sp`. It holds x at vref and moves one plate at a time to vss, and reads each bit's charge from an ideal integrator on the current of the holding source. The step at code 2^i is bit i's charge less that of the lower bits, against one trim step, the full range over 255. It must lie within 0.5 step.

| Corner | Extracted, worst | Trim step, extracted | Schematic, worst |
|---|---|---|---|
| tt | -0.075 steps (code 64) | 2.394 fF | +0.006 steps |
| slow_cold | -0.069 steps | 2.591 fF | +0.005 steps |
| fast_hot | -0.082 steps | 2.198 fF | +0.006 steps |

## Kit rules measured by our own script

`layout/rules.py` reads the GDS with gdstk and measures two groups of the kit's rules on the kit's layer numbers. It prints each finding and exits 1 on a violation and 2 on a file that it can't read or judge (a missing, damaged or empty file, or a non-Manhattan metal edge).

| Rule | What is measured |
|---|---|
| LU.b | every part of N+ Activ (Activ outside pSD and nSD:block) outside NWell lies within 20 um of a substrate tie (pSD Activ outside NWell), as a true distance |
| M1.e, M1.f | 0.22 um on Metal1 beside a line wider than 0.3 um over a parallel run above 1 um, 0.6 um where width and run both pass 10 um |
| M2.e to M5.e, M2.f to M5.f | 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um over a run above 1 um, 0.6 um where width and run both pass 10 um |
| TM2.bR | 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um |

A wide line is what remains after the metal is opened by half the width. Its edges are paired with every facing metal edge whose gap is less than four times the rule's space and whose run is longer than the rule's run.

On the drawn sampler (`make layout`, `build/layout/sampler.rules.log`) all 12 checks pass, as they do on the cds_amp and the trim array (their logs beside it):

- LU.b: every N+ area lies within 4.82 um of a substrate tie, the far edge of the switch device from the tie under the NMOS row.
- Metal1 to Metal5: no space under 0.88 um (Metal1) or 0.96 um (Metal2 to Metal5) faces a wide line over a run above 1 um.
- Metal5 plates wider than 10 um: no neighbour within 2.4 um over a run above 10 um.
- No Metal1 to Metal4 line is wider than 10 um, and no TopMetal2 line is wider than 5 um, so M1.f to M4.f and TM2.bR find nothing to judge.

`tests/test_rules.py` writes small layouts that pass and fail each of these cases, and a missing, a garbled and a truncated file.

## Not done

- Wire resistance is not extracted, and antenna and density rules are not run.
- Mismatch of the hold units, the CF units and the trim units is not simulated on the layout.
- In the cds_amp's extraction the body of rzero comes out as a floating net with 5.3 fF to vss, not shared between nc and nz. Its effect on the loop was not separated from the rest of the wiring.
- Unit 0 of CF, which carries the loop alone at gain 4, sits half a pitch off the row's centre; the row is common-centroid for units 0 and 1 against 2 and 3 only.
