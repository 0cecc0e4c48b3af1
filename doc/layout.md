# Sampler layout

The sampler is the first drawn block of the column: both bootstrapped switches, the 4 + 4 hold units of C_R and C_S, and a small capacitor that matches the load of the two hold nodes at transfer. It is drawn by `layout/sampler.py`, a gdstk script that places the kit's PCells (nmos, pmos, cmim, ptap1, ntap1, each drawn alone by the klayout module) and wires them with explicit rectangles. `make layout` writes `build/layout/sampler.gds`, which is never committed, and runs our rule script on it. Its configuration of kind analog, `signoff/sampler.toml`, judges DRC, LVS and one row on the extracted sampler.

![Sampler layout](sampler_layout.png)

The picture is generated from the GDS by `layout/picture.py` (`make picture`) with the kit's layer colours. It shows the drawn layout, not a simulation.

## Floorplan

The hold units lie in two rows of four, with a routing channel of 16 um between them. Row 0, below the channel, reads A B B A, and row 1 above it reads B A A B, where A is a unit of C_R (hr to br) and B a unit of C_S (hs to vref). Both capacitors therefore share the centroid of the array, and each has two units at the ends of a row. Every unit is a cap_cmim of 15.76 um square, as in the schematic.

The two switches sit to the left of the channel, mirrored about its centre line: the reset switch below it and the signal switch above it. Each switch has a row of eight NMOS over a substrate tie, a row of four PMOS in two n-wells, and its boost and bottom-plate capacitors beside the transistors. The PMOS whose bulk is `top` (XCHARGE, XTRANSFER, XRELEASE) share an n-well tied to `top`, and XPINV has its own n-well tied to vdd, 2.3 um away.

The channel holds the routing of the hold nodes:

- hr and hs run on TopMetal2 trunks of equal length, 8 um apart and symmetric about the centre line. Each unit's top plate reaches its trunk by a TopMetal1 tab and a TopVia2.
- A top plate whose trunk lies beyond the other net's trunk dips to Metal2 under a Metal4 shield and comes back up past it. Two units of each net dip, so hr and hs have the same tabs, dips and crossings.
- br and vref run on Metal3 trunks. Each bottom plate reaches its trunk by a Metal5 tab.
- Three TopMetal2 lines at vss lie between the two trunks and between each trunk and the row beside it, and TopMetal1 lines at vss lie between the columns and at both ends. They are tied to the vss line that crosses the channel on Metal3.

The shields and the dips were added after the first cut coupled hr to hs by 11 fF (see the engineering note "Hold nodes coupled in the first sampler layout").

A cap_cmim of 4.9 um square (XCRESETPAR, 36.8 fF) from hr to br lies beyond the last column, 2 um from its TopMetal1 shield. The hr trunk runs on over it and lands on its top plate by a TopVia2, and the br trunk runs on under it to a Metal5 tab on its far side. It sits in the half of the channel that belongs to hr and br, between the TopMetal2 shields at 0 and 8 um, which are drawn out past it, so hs, vref and col do not see it. At transfer hs joins the summing node with its whole load to fixed nodes, while hr is driven to vref and reaches the node only through its coupling to br. The capacitor gives hr to br the same load (see the engineering note "Hold load mismatch at transfer").

## Results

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

### Sampled step

The row of the sampler's own configuration, `step_error`, comes from `benches/sampler_match.sp`. The pixel follower is an 8 kOhm source, and each 1.2 us line holds the reset level for shr and the signal level for shs. A bright line steps the column by 0.25 V, the full-scale pixel swing at the column, and a dark line that follows it does not step at all. Both are run at the top (1.05 V) and the bottom (0.55 V) of the column's range. The figure is the held difference (hr - br) - (hs - vref), read 150 ns after shs opens, minus the column's own step between the ends of the two windows. It must lie within 0.5 mV, 0.2% of a full-scale line.

| Corner | Extracted, worst | Extracted, four lines (mV) | Schematic, worst |
|---|---|---|---|
| tt | -0.281 mV | -0.281, 0.145, -0.228, 0.143 | -0.076 mV |
| slow_cold | -0.267 mV | -0.267, 0.129, -0.245, 0.125 | -0.076 mV |
| fast_hot | -0.297 mV | -0.297, 0.164, -0.140, 0.165 | 0.224 mV |

The lines are, in order: bright and dark at the top, bright and dark at the bottom. The schematic column comes from `signoff sim signoff/sampler.toml sampler_match --schematic` at each corner. On a bright line the held reset sample follows the column and hs down through 0.62 fF and 0.69 fF, and a dark line after a bright one sees hs come back up. The rest is the level dependence of the charge that each switch injects, which the schematic shows too.

## Kit rules measured by our own script

`layout/rules.py` reads the GDS with gdstk and measures two groups of the kit's rules on the kit's layer numbers. It prints each finding and exits 1 on a violation and 2 on a file that it can't read or judge (a missing, damaged or empty file, or a non-Manhattan metal edge).

| Rule | What is measured |
|---|---|
| LU.b | every part of N+ Activ (Activ outside pSD and nSD:block) outside NWell lies within 20 um of a substrate tie (pSD Activ outside NWell), as a true distance |
| M1.e, M1.f | 0.22 um on Metal1 beside a line wider than 0.3 um over a parallel run above 1 um, 0.6 um where width and run both pass 10 um |
| M2.e to M5.e, M2.f to M5.f | 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um over a run above 1 um, 0.6 um where width and run both pass 10 um |
| TM2.bR | 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um |

A wide line is what remains after the metal is opened by half the width. Its edges are paired with every facing metal edge whose gap is less than four times the rule's space and whose run is longer than the rule's run.

On the drawn sampler (`make layout`, `build/layout/rules.log`) all 12 checks pass:

- LU.b: every N+ area lies within 4.82 um of a substrate tie, the far edge of the switch device from the tie under the NMOS row.
- Metal1 to Metal5: no space under 0.88 um (Metal1) or 0.96 um (Metal2 to Metal5) faces a wide line over a run above 1 um.
- Metal5 plates wider than 10 um: no neighbour within 2.4 um over a run above 10 um.
- No Metal1 to Metal4 line is wider than 10 um, and no TopMetal2 line is wider than 5 um, so M1.f to M4.f and TM2.bR find nothing to judge.

`tests/test_rules.py` writes small layouts that pass and fail each of these cases, and a missing, a garbled and a truncated file.

## Not done

- Wire resistance is not extracted, and antenna and density rules are not run.
- Mismatch of the hold units is not simulated on the layout.
