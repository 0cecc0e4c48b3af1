# Compare-mode decision point moved by the CF unit switches

With CF split into four units, the `compare` bench stopped printing a decision point. At tt it read "the grid read low from its first copy on", and x rested 0.66 mV below its az balance after compare mode began (`x_up_rest` 0.3991 against 0.4000 V). With the wide output switches of the noise work it failed again at fast_hot, where x rested 3.7 mV low.

## Cause

- Units 1 to 3 first left out on the rising edge that opens az, as the plan had it. Their switch charge then reached x while the az switch was still closing, so the island sealed with a charge that a line does not see. Unit 0 leaves with cal on the falling edge, after az has opened.
- The wide output switches (64u/1u) carry about 0.3 pC of channel charge each at fast_hot. Units 1 to 3 opened their out switch before their vref switch closed, so each plate floated for an inverter delay with that charge on it. The bench's vref came through 1 kOhm, and the charge that the plates then took from it held vref, and x with it, 3 to 4 mV low for tens of ns. The bench reads x 40 ns after compare mode begins to scale its grid, so the grid missed the decision point.

## Fix

- The controller moves units 1 to 3 off out on the falling edge with cal and xfer, once az is open. cfu is the OR of az and a falling-edge flop, so a unit returns to out with az on the rising edge. The logic bench fails if a unit leaves out while az is high or away from a falling edge.
- In cds_amp each unit's vref switch closes one inverter before its out switch opens, as cal and cal_b already order them for unit 0.
- The `compare` and `hold` benches drive each copy's units from its own kit buffer, as the column does, following cal. A shared buffer for seven copies gave edges of tens of ns.
- The `compare` bench feeds vref through 100 Ohm, the column bench's source impedance, in place of 1 kOhm.

`compare` then read +0.125 steps at fast_hot (`signoff sim signoff/column.toml compare --corner fast_hot --schematic`).
