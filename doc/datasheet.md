# goucdscolumn datasheet

goucdscolumn reads one photodiode of a line-scan sensor with correlated double sampling. The pixel's reset level and its signal level after one integration are stored on two matched 1.5 pF cap_cmim hold capacitors by bootstrapped NMOS switches. A 37 fF capacitor beside the reset hold capacitor matches the load that the signal hold node carries onto the summing node, so the offset does not follow the column's common-mode level. A switched-capacitor subtractor around a two-stage Miller OTA then gives

    out = vref + (C/CF) (V_rst - V_sig) x (follower gain) + residual offset

so the output rises with light from the bench reference vref. The reset kT/C noise of the sense node and the follower offset cancel in the difference. The pixel-to-output gain is the follower gain, about 0.86. The row select is an NMOS in the follower's drain, so the column follows the follower's source directly. An 8-bit binary cap_cmim trim array on the summing node, set at start-up by a successive-approximation search on the open-loop OTA's sign, cancels the remaining offset.

## Pins

| Pin | Direction | Description |
|---|---|---|
| pd | analog | sense node; the photodiode's cathode connects here |
| out | analog out | reset-minus-signal output above vref, for a load of up to 1 pF |
| vref | analog in | reference, 0.40 V from a source of up to 100 Ohm |
| clk | in | 10 MHz clock |
| rst_n | in | active-low reset, asserted asynchronously and released through two flip-flops; calibration starts on the second clock edge after it rises |
| line | in | a rising edge starts one line |
| gain0, gain1 | in | static gain select (table below), read while rst_n is low |
| valid | out | high while out holds a settled line |
| ready | out | high once calibration has finished |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

A line starts on a rising edge of `line`, which is synchronised by two flip-flops. Edges that arrive while a line or the calibration is running are dropped, and a level held high through reset is not taken as an edge. A `line` input of any duty cycle therefore reads one line for each rising edge.

The cycles below count from the clock edge on which the synchronised edge is seen (cycle 0).

| Cycles | Phase | Switches |
|---|---|---|
| 0 to 2 | signal sample of the previous integration | shs and az closed |
| 3 to 5 | transfer and settling | shs and az open, xfer closes half a cycle later |
| 6 to 7 | output valid | valid high |
| 8 to 10 | pixel reset | rst_b low |
| 11 | pixel reset, gap | rst_b low, xfer opens half a cycle later |
| 12 to 14 | reset released, reset sample of the next integration | rst_b high, shr and az closed |

A line takes 15 cycles, and the next edge may come from cycle 15 on, so the shortest line period is 18 cycles (1.8 us) with the synchroniser. The reset is released on the edge that closes shr, so the pixel integrates for only 0.3 us before its reset sample ends. The integration time, from the end of shr to the end of the next line's shs, is the line period less 1.2 us (1.3 us for a 2.5 us line). The output holds its value from the end of valid until cycle 11. Every benchmark figure below was made with a 2.5 us line period.

Full scale is the photocurrent that puts sn 0.30 V below its reset level at the signal sample. At full scale sn falls about 70 mV from its level after the reset before the reset sample ends, so the signal sample lies about 0.37 V below that level. The column then spans 0.285 V (slow_cold, full-scale signal sample) to 0.904 V (fast_hot, reset level), inside the 0.25 to 1.05 V over which the bootstrapped switches are checked.

## Gain modes

CF is four equal units of the hold capacitors' size. Every unit's plate on the summing node is wired to it, and only the other plate moves, between out and vref. The gain pins select how many units stay in the loop during transfer. They are read while rst_n is low and held until the next reset, so a change of gain needs a reset, which also recalibrates. While az is high every unit's plate is on out in every mode. The idle units move to vref on the falling clock edge that closes xfer. The trim acts on the summing node in charge, so its step at the pixel node and the search are the same in every mode. The loop is slower with fewer units, so the controller holds valid back by a number of cycles set for each mode. At gains 2 and 4 the output at slow_cold does not settle to 0.5 mV within 250 ns of the signal sample edge.

| gain1 gain0 | Gain | CF units in the loop | Full-scale pixel swing | shs edge to valid | Line length | Shortest line period | Integration at a 2.5 us line |
|---|---|---|---|---|---|---|---|
| 0 0 | 1 | 4 | 0.30 V | 3 cycles | 15 cycles | 1.8 us | 1.3 us |
| 0 1 | 2 | 2 | 0.15 V | 5 cycles | 17 cycles | 2.0 us | 1.1 us |
| 1 0 or 1 1 | 4 | 1 | 0.075 V | 10 cycles | 22 cycles | 2.5 us | 0.6 us |

The integration is the line period less the line's overhead after the signal sample, so at gains 2 and 4 it is 0.2 and 0.7 us shorter than at gain 1 for the same line period.

| Parameter | Condition | Gain 1 | Gain 2 | Gain 4 | Source |
|---|---|---|---|---|---|
| Readout noise at the pixel node, 85 C | tt / slow_cold / fast_hot | 279 / 272 / 288 uV | 238 / 232 / 246 uV | 212 / 207 / 219 uV | core extracted, `noise` (estimate) |
| The same, core schematic | tt / slow_cold / fast_hot | 282 / 276 / 289 uV | 241 / 237 / 248 uV | 215 / 212 / 221 uV | core schematic, `noise` (estimate) |
| Gain against the mode's multiple of the gain-1 figure | tt / slow_cold / fast_hot | | -0.15% (tt) | -0.48 / -0.07 / -0.95% | core extracted, `gain` (gain 2) and the transistor ramps of `model` (gain 4) |
| Offset after trim at the pixel node | tt / slow_cold / fast_hot | 0.03 / 0.34 / 0.58 mV | 0.05 mV (tt) | 0.05 / 0.34 / 0.41 mV | core extracted, `cal`, `gain` and `model` |
| Integral nonlinearity over the mode's full scale | fast_hot | 0.133% (17 levels) | 0.118% (9 levels) | 0.070% (9 levels) | core extracted, `inl` and `inl_modes` |
| Output change while valid is high | slow_cold | 0.01 mV | 0.28 mV | 0.10 mV | core extracted, `settle` |
| Phase margin in transfer | worst corner | 83.6 deg | 93.4 deg | 94.1 deg | core extracted, `loop` |
| Model against transistors, full-scale ramp | tt / slow_cold / fast_hot | 0.60 / 0.35 / 0.62 mV | | 0.65 / 0.48 / 1.50 mV | model against core extracted, `model` |

The figures come from the CI run on a clean clone of 7788247, with the sampler, the cds_amp and the trim array extracted, and the core-schematic row from the CI run on 3b022ae. With the core schematic, the model's search ended two codes below the transistors' at fast_hot, which was 3.2 mV at the output at gain 4, over the 2 mV of the project's row; with the core extracted both end within a code. With every unit on out in az, the charge frozen on x and its share at the pixel node are the same at every gain, so only the readout term of the noise falls with the gain.

![Transfer curve of each mode](curve_modes.png)

Output against the sense-node difference at fast_hot at gains 1, 2 and 4, each over its own full scale, with the residual from a least-squares line, from the `inl` run (gain 1, 17 levels) and the `inl_modes` runs (gains 2 and 4, 9 levels), core extracted (CI run on 7788247) beside core schematic (CI run on 3b022ae).

## Calibration

After rst_n rises the pixel stays in reset, so both samples see the same level. The controller takes a reset sample and a signal sample as for a line and then enters compare mode: xfer closes, CF's output plate moves from out to vref and the Miller capacitor is switched out, so the OTA compares the summing node with the zero of the closed loop. Each of the 8 trim bits, MSB first, takes 5 cycles, the first with the OTA's first stage equalized. A half-step capacitor moves the decision point of compare mode by half a trim step. A bit is kept when the reader sees the open-loop output below its az level. The reader is an inverter stage shorted across itself during az, coupled to out by a capacitor, so it switches where out returns to the level it had in az, and it is switched off once ready rises. Calibration ends with the pixel reset released and a fresh reset sample, and ready rises 54 cycles after rst_n. rst_n clears the controller at once but is released through a two-flop synchroniser, so calibration starts on the second clock edge after rst_n rises. With the trim array drawn, one trim step is 0.64 mV at the output (0.73 mV at the pixel node) at tt, 12% more than its schematic's 0.57 mV, because the wiring from x to each plate adds 0.245 fF to every unit (the `compare` bench's step, core extracted). The range is -128 to +127 steps about mid-scale.

The bias must have started before the search. rst_n must therefore be held low for at least 20 us after the supply is within its range.

The offset before trim comes almost entirely from the OTA's input offset, which reaches the output with the subtractor's noise gain. The trim range covers more than 10 sigma of it at every corner, against the 5 sigma that we require.

| Corner | Trim step at the pixel node | 128 steps at the pixel node | Offset sigma before trim | 5 sigma | Range in sigmas |
|---|---|---|---|---|---|
| tt | 0.645 mV | 82.5 mV | 7.77 mV | 38.8 mV | 10.6 |
| slow_cold | 0.634 mV | 81.2 mV | 7.98 mV | 39.9 mV | 10.2 |
| fast_hot | 0.651 mV | 83.3 mV | 7.24 mV | 36.2 mV | 11.5 |

The steps come from the trim deck of the model's extraction (the `model_params` record bench, run at each corner) over the line gain of the nominal `cal` run. The sigma comes from 100 mismatch samples a corner of the offset deck at mid code (`make records-offset-spread`, 99 at tt, where one sample failed its operating point). Both are from the sampler extracted and the other blocks schematic, on commits before the gain mode and the floorplan's 100 fF on x, and were not repeated. The drawn trim array's steps are about 12% larger, which widens the range in sigmas by the same share. The CI run on 4924a9b reads a sigma of 9.48 mV over its 10 samples at tt, against 7.61 mV on a4bf739, which leaves the 128 steps at 8.7 sigma. The rise was not analysed here. The new devices of the CF units move the order of the mismatch draws, which the note on the offset sigma before trim found to explain an earlier rise of the same kind.

## Performance

The key parameters over the three corners (tt: 1.2 V, 27 C; slow_cold: ss, 1.08 V, -20 C, wcs passives; fast_hot: ff, 1.32 V, 85 C, bcs passives) with the core extracted. Min and max are over the corners, typ is tt; a figure judged at one corner stands in the column of that corner's role.

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Pixel-to-output gain | 0.867 | 0.869 | 0.874 | V/V | `line` |
| Readout noise at the pixel node, 85 C, gain 1 | 272 | 279 | 288 | uV rms | `noise`, estimate; 294 uV at the worst crossing |
| Readout noise at gains 2 and 4, 85 C | 207 | 238 / 212 | 246 | uV rms | `noise`, estimate |
| Integral nonlinearity over the 0.3 V swing | 0.036 | 0.056 | 0.133 | % of full scale | `inl`, 17 levels |
| Offset after trim at the pixel node | 0.03 | 0.03 | 0.58 | mV | `cal`, nominal |
| Offset after trim, 10 mismatch samples a corner | | | 1.48 | mV | `cal`, worst at fast_hot |
| Offset before trim, sigma of 10 samples | | 6.24 | | mV | `cal` |
| Calibration time | | 54 | | cycles | `cal`, every corner |
| Settling to 0.5 mV after the sample edge, gain 1 | | | 199 | ns | `settle`, slow_cold |
| Supply current at 10 MHz, controller included | | 196.0 | | uA | `supply`, tt |
| Phase margin, az and transfer at every gain | 66.6 | 70.3 | | deg | `loop` |
| OTA open-loop gain | 73.6 | 77.9 | 80.5 | dB | `ota` |
| Bias start-up to 2% | 6.2 | 6.3 | 8.1 | us | `startup` |
| Trim step at the output | | 0.64 | | mV | `compare`, tt |

| Parameter | Condition | Core schematic | Core extracted | Source |
|---|---|---|---|---|
| Pixel-to-output gain | tt | 0.872 | 0.869 | `line` |
| Output for a 0.30 V pixel swing | tt | 0.403 V dark, 0.664 V full scale | 0.402 V dark, 0.662 V full scale | `line` |
| Integral nonlinearity, 17 levels over the swing | tt / slow_cold / fast_hot | 0.056 / 0.036 / 0.134% | 0.056 / 0.036 / 0.133% | `inl` |
| Readout noise at the pixel node, 85 C | tt / slow_cold / fast_hot | 282 / 276 / 289 uV rms | 279 / 272 / 288 uV rms | `noise` (estimate) |
| Readout noise at the pixel node, 85 C, worst crossing | ss, 1.08 V, fast passives | 298 uV rms | 294 uV rms | `noise` in `signoff/crossings.toml` (estimate) |
| Noise terms at fast_hot: hold kT/C, follower, readout, across CF, island | 85 C | 101, 106, 218, 101, 69 uV rms | 101, 106, 217, 96, 71 uV rms | `noise` (estimate) |
| Everything on x to fixed nodes when az opens | fast_hot | 654 fF | 697 fF | `noise` |
| Offset after trim at the pixel node | tt / slow_cold / fast_hot | 0.03 / 0.14 / 0.49 mV | 0.03 / 0.34 / 0.58 mV | `cal` |
| Offset after trim, 10 mismatch samples a corner | tt / slow_cold / fast_hot | at most 0.50 / 0.54 / 0.89 mV | at most 0.73 / 0.53 / 1.48 mV | `cal` |
| Offset before trim, sigma of 10 samples | tt | 9.48 mV | 6.24 mV | `cal` |
| Offset before trim, sigma of 100 samples at the pixel node | tt / slow_cold / fast_hot | 7.77 / 7.98 / 7.24 mV (sampler extracted, before the gain mode) | not run | offset deck, `make records-offset-spread` |
| Offset after trim, bench offset of -100 and +100 trim steps | tt | 0.25 / 0.16 mV | 0.40 / 0.15 mV | `cal_range` |
| Calibration time | from rst_n rising to ready | 54 cycles | 54 cycles | `cal` |
| Settling to 0.5 mV after the sample edge | gain 1, slow_cold | 199 ns | 199 ns | `settle` |
| Droop of a held sample over 100 us, column 0.3 V below it | tt / slow_cold / fast_hot | -0.006 / -0.002 / -0.081 mV | the same (the bench holds no core) | `sampler` |
| Supply current at 10 MHz, 2.5 us lines, controller included | tt | 196.1 uA | 196.0 uA | `supply`, with the controller's Liberty power |
| Controller's share of it | tt | 43.3 uA (22%) | 43.3 uA (22%) | routed netlist, Liberty power with the run's activity, `supply` |
| Bias start-up to 2% | worst corner (slow_cold) | 8.1 us | 8.1 us (bias schematic) | `startup` |
| OTA open-loop gain | worst (fast_hot) | 73.6 dB | 73.6 dB with the schematic OTA in `ota`; the drawn OTA alone gives 73.60 dB (layout document) | `ota` |
| OTA phase margin, az and transfer at every gain | worst (fast_hot, az) | 68.6 deg | 66.6 deg | `loop` |
| Compare decision point | tt / slow_cold / fast_hot | +0.125 / -0.125 / -0.125 steps | +0.125 / -0.125 / +0.125 steps | `compare` |
| Summing node, wiring | | 100 fF estimated | 24.8 fF in the cds_amp, 107.9 fF in the trim array, 12 fF estimated between them | extraction (layout document) |
| Layout area | | | sampler 6,985 um2, cds_amp 20,092 um2, trim array 4,148 um2 | layout document |
| Model against transistors, full-scale ramp of 5 levels | tt / slow_cold / fast_hot | 0.54 / 0.21 / 1.02 mV | 0.60 / 0.35 / 0.62 mV | `model` |
| The same at gain 4 | tt / slow_cold / fast_hot | 0.84 / 0.45 / 3.23 mV | 0.65 / 0.48 / 1.50 mV | `model` |
| Integral nonlinearity, 257 levels over the swing | tt / slow_cold / fast_hot | 0.107 / 0.052 / 0.190% of full scale (before the gain mode) | not run | model, `make records-linearity` |
| Offset after trim, 1,000 draws of the offset terms | tt | at most 1.14 mV, mean 0.18 mV (before the gain mode) | not run | model, `make records-offset` |

"Core extracted" figures come from the CI run on a clean clone of 7788247 (`signoff run signoff/column.toml`, signoff 1.6c): the sampler, the cds_amp with its OTA and the trim array are extracted (capacitance only), and the bias, pixel, column sink, reader and kit buffers are schematic. "Core schematic" figures come from the CI run on 3b022ae, with the sampler extracted and the rest schematic. The records and the crossings name their runs. The controller's routed gate-level netlist runs event-driven in Icarus, so its current comes from the kit's typical Liberty with the switching activity and the routed parasitics of the same run (engineering note "Supply current with the controller counted"). The transistors of the column draw 152.8 uA of the 196.0 uA. With an earlier controller netlist in kit-cell transistors the calibration at tt kept the same code. The run with the routed netlist in transistors stopped at 24.8 us with 'timestep too small' on one flip-flop's output, before ready (see the records of runs outside CI).

The readout noise is an estimate from `.noise`, because ngspice has no periodic noise analysis. Each sampled term is the integrated noise of the circuit held in the phase that samples it, weighted by the double-sampling filter of a 2.5 us line. The hold kT/C is the integrated noise of one hold capacitor charged through a plain resistor at the run's temperature, counted twice.

## Curves

The curves are drawn by `make curves RUNS=FOLDER SCHEMATIC_RUNS=FOLDER` (`doc/curves.py`) from two signoff output folders, the first with the core extracted and the second with it schematic. The ones below, and the transfer curve of each mode above, were drawn from the CI runs on clean clones of 7788247 (core extracted) and 3b022ae (core schematic). CI draws the first alone into `build/curves`.

![Transfer curve and INL residual](curve_transfer.png)

Output against the sense-node difference at tt, slow_cold and fast_hot, with the residual from a least-squares line, from the `inl` runs, core extracted beside core schematic.

![Noise terms at 85 C](curve_noise.png)

Noise terms at the pixel node at 85 C beside the totals at gains 1, 2 and 4 and their limits (450 uV at gain 1, 300 uV at gains 2 and 4), as printed by the `noise` runs at the three corners (estimate from `.noise`), core extracted beside core schematic.

![Settling after a full-scale step](curve_settling.png)

Output error after the signal sample edge of the full-scale line, with the 0.5 mV band, from the `settle` run at gain 1 at slow_cold, core extracted beside core schematic.

![Trim search](curve_trim_search.png)

Plate code and output over the trim search until ready rises, from the `cal` run at tt without mismatch, core extracted beside core schematic.

![Offset before and after trim](curve_offset_histogram.png)

Offset at the pixel node before and after trim over the 10 mismatch samples of `cal` at each corner, core extracted beside core schematic. The offset before trim is the offset after trim less the kept code's steps from mid-scale, with each run's own trim step (0.64 mV at the output with the drawn array, 0.57 mV with its schematic).

## Limits of use

- The longest integration at 85 C is set by the leakage onto the sense node and the hold nodes. We take the photoresponse error as the change of the output for one photocharge (none, and full scale) between a short and a long integration, as a share of the full-scale output (bright minus dark output at the short integration). The error is taken as proportional to the integration time, so the larger of the two changes over the extra time gives its rate, and the stated error over that rate gives the longest integration.
- `make records-integration` reads a dark and a full-scale line at line periods of 2.5 and 10 us (integrations of 1.3 and 8.8 us) at 85 C, sampler extracted, other blocks schematic (see the records of runs outside CI). Over the extra 7.5 us at fast_hot the dark output rises by 0.96% of full scale and the full-scale output by 0.44%, so an error of 0.5% is reached after 3.9 us of integration (a line period of 5.1 us). At tt and slow_cold, both at 85 C, the limit is 9.2 and 10.4 us. At the 2.5 us line of the figures above the error is 0.17% at fast_hot.
- The bench photodiode's own dark current (0.33 to 0.39 nA at 85 C in the kit's diode model, over 10 mV/us on sn) is a property of the sensor and is not included. The integration bench returns it to sn.
- The trim is found at the supply of the calibration. A step from 1.08 to 1.32 V after calibration leaves 1.22 mV at the pixel node at slow_cold (`supply_step`, core extracted, CI run on 7788247), within the 2 mV of the specification. The temperature can't be changed within one ngspice run, so a trim found at one temperature and read at another has not been simulated.
