# Readout noise to the stretch target

The column read 397, 405 and 396 uV at the pixel node at tt, slow_cold and fast_hot (85 C) and 426 uV at ss, 1.08 V, 85 C with fast passives, against 300 uV for the stretch target. The two amplifier terms carried 80% of the power: the readout in transfer (280 uV at tt) and the charge frozen on the summing node when az opens (226 uV across CF, 92 uV on the island). We aimed for 270 uV at the worst crossing and spent no current on it, because the supply figure with the controller leaves under 10 uA.

The estimate itself is unchanged in its phases, weights and referral. Two inputs of the `noise` bench were raised before the sizes were frozen. The summing node carries 100 fF of wire from the floorplan of the CF and trim arrays (note on the summing-node wire load) instead of 15 fF. The island term now counts everything on x to fixed nodes when az opens (the trim array, the wire, the input pair's gate and the switches, 697 fF at tt) instead of the trim array alone (540 fF), as the gain modes need it. The bench prints the old island term as `reset_island_trim_uv` beside the new one. Both changes raise the figure.

## Attempt 1: CF in four units with their own plate switches

The gain modes split CF into four units of the hold capacitors' size, each with the full 16u/1u plate switch, because at gain 4 one unit carries the loop alone. At gain 1 the four switches stand in parallel. A per-device breakdown of the az phase at tt had put the NMOS half of the single CF output switch first in the across-CF term (107 uV at the output), ahead of the az switch (61 uV). With four switches the column read 340 uV at tt (15 fF on x, trim-only island). Across CF fell from 226 to 153 uV and the readout from 280 to 260 uV.

Cause of what remained: the readout term is set by the input pair (88 uV channel noise each, 49 uV induced gate noise each) and the mirror load (65 uV each), integrated over the closed-loop band of 13 MHz and a tail above it. Flicker noise is a sixth of it. The NMOS half of each CF output switch still led the across-CF term, and its share fell with its width (107, 87, 149 and 106 uV for one, four, four half-width and four double-width switches).

## Attempt 2: current moved to the first stage, 3.3 pF Miller capacitor, wide plate switches

The tail went from 12 to 15 times the bias branch and the output source from 13 to 10 times, at the same total current. The Miller capacitor went to 3.3 pF and each unit's output NMOS to 64u/1u. With 100 fF on x the column read 272, 268 and 281 uV at the three corners and 290 uV at the worst crossing. It was not kept:

- `settle` at slow_cold read 338 ns against 250 ns. The full-scale line slewed at about 1.3 V/us and overshot by 54 mV, because the second stage had 28 uA at slow_cold to move out against 1 pF, CF and the Miller capacitor.
- At 17 times the bias branch the drift of x in compare mode reached 0.202 mV at fast_hot (`hold`), against 0.2 mV. At 15 times it read 0.197 mV.
- The first stage's extra current took only 5 uV off the total. The same Miller capacitor on the old current split read 277 and 284 uV at tt and fast_hot.

## Attempt 3: old current split, 3.0 pF Miller capacitor, wide plate switches (kept)

The OTA keeps its currents (tail 12 times, source 13 times the bias branch) with a 3.0 pF Miller capacitor, which settles in 201 ns at slow_cold where 3.3 pF took 247 ns. Each unit's output NMOS is 64u/1u. Two repairs came with the wide switches:

- Their channel charge moved the compare-mode decision point at fast_hot (note on the CF unit switch charge).
- Their gate drivers' noise reached out through the channels and added 5 uV at fast_hot. A 10u/10u NMOS gate capacitor on each driver's output took it off again.

Figures (`signoff sim signoff/column.toml noise --at temp=85 --schematic` and `signoff sim signoff/crossings.toml noise --schematic`, schematic with 100 fF on x):

| Corner | Hold kT/C | Follower | Readout | Across CF | Island | Total |
|---|---|---|---|---|---|---|
| tt, 85 C | 96 | 101 | 211 | 106 | 64 | 282 |
| slow_cold, 85 C | 93 | 96 | 204 | 115 | 61 | 276 |
| fast_hot, 85 C | 101 | 106 | 218 | 101 | 69 | 289 |
| ss, 1.08 V, 85 C, fast passives | | | | | | 298 |
| ff, 1.08 V, -20 C | | | | | | 241 |
| ff, 1.08 V, 85 C | | | | | | 292 |
| ff, 1.32 V, 85 C, slow passives | | | | | | 269 |

The stretch target of 300 uV is met at every corner and crossing. The aim of 270 uV at the worst crossing is missed by 28 uV.

## What else was tried

- A Miller zero resistor of half the resistance took 5 uV off and cost 18 degrees of margin in az at fast_hot.
- An az switch half on x twice as wide took 1 uV off.
- Output switches of 32u/0.5u (the resistance of 64u/1u with a quarter of the gate) read 291 uV at tt, and 32u/1u read 290 uV. The gate area on the plate node matters as well as the resistance.
- A 150 fF capacitor from each plate node to vss took 6 uV off with 32u/1u switches. It loads out in transfer and was not kept.

## What is left

At the worst crossing the hold capacitors' kT/C and the follower take 145 uV together, and neither moves without larger hold capacitors, which would redraw the sampler and halve the trim step's range. The readout term needs more first-stage current than the supply figure leaves, or a narrower band than settling allows: 3.3 pF already reached 247 ns of 250. The island and across-CF terms are kT/C of the island's own capacitance with the OTA's noise in az on top.
