# Compare decision point with the drawn amplifier

The `compare` bench places the decision point of compare mode against the closed loop's zero, on a quarter-step grid, and `compare_decision_point` allows 0.25 steps either way. With the core schematic (CI run on 3b022ae) it read +0.125, -0.125 and -0.125 steps at tt, slow_cold and fast_hot. Three attempts brought it back with the cds_amp and the trim array extracted.

## What was seen

- First drawing (`signoff sim signoff/column.toml compare --corner fast_hot`): no figure. Every grid copy read low, and the bench found no decision within half a step. The line copy's zero sat at +3.16 codes against -4.17 with the core schematic. A grid widened by hand to four codes put the decision about 1.5 steps below its place.
- With the trim array schematic and the cds_amp extracted the shift was the same, and with the cds_amp schematic and the trim array extracted it was about 0.4 steps. So the amplifier carried it.
- We then ran the bench's own deck by hand with groups of the extracted cds_amp's capacitors taken out. With three copies instead of eight the line's zero read +1.49 codes extracted against -5.30 schematic. Without any capacitor it read -5.98, without those of the OTA +1.47, and without the 17.8 fF on xfer_b (7.24 fF to az_b, 4.62 fF to cal_b, 3.48 fF to vss) -5.55. With hs and hr starting at vref, so that transfer moves no charge, the two netlists read within 0.9 codes.

## Cause

xbrx joins br to x on xfer, and xbrr lets br go from vref on xfer_b, one inverter later. While both conduct, br ties x to vref, and the island loses charge in proportion to the transfer's swing. The schematic has the same overlap, but only for an inverter's delay. Drawn, the 0.5 um pull-down of xfer_b carries 18 fF more, and in the bench one sg13g2_buf_1 drove xfer for all eight copies, so the edge was slow as well.

## Attempts

1. xfer's inverter went from 0.5/1 um to 2/4 um, as strong as cal's. The line's zero came back to -3.75 codes at fast_hot, and the row read +0.125, -0.125 and -0.375 steps. A finer grid put fast_hot between -0.30 and -0.25 steps and tt between +0.10 and +0.20 steps.
2. half_mid carries 4.3 fF of drawn wiring to vss, about two units, so the network's second vss unit was taken out (review entry N4). The block's `half_step` row rose from 0.487 to 0.545 steps of the schematic's unit at fast_hot. The compare row still read -0.375 steps at fast_hot and +0.125 at tt.
3. The bench's copies now drive their controls through their own buffers, as the column does (sg13g2_buf_2 for az and xfer, sg13g2_buf_1 for cal and eq), instead of one buffer for all eight copies. The first version of this change dropped the eq buffer from the copies along with the shared one, so eq floated in every copy and the equaliser never ran. The operating point at slow_cold then failed every method, and a 1 TOhm node shunt let it converge, which hid the floating eq; the CI runs on 7788247 to 5c1c11b carried that bench. With eq driven again and no shunt (`signoff sim signoff/column.toml compare` on 690117f), the operating point converges at every corner and the row reads +0.125, -0.125 and +0.125 steps at tt, slow_cold and fast_hot, with decision times of 83, 122 and 67 ns.

The column's own calibration was not in doubt at any point. `cal` at fast_hot kept code 130 with the first drawing and 129 after the first attempt, with 0.40 and 0.57 mV after trim.
