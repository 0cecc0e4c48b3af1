# Records of runs outside CI

Runs that are too long for CI are make targets. Their results, failures too, are kept here. The calibration runs below were made at tt with the circuit as it stands after the fixes F1 to F8 and the hold matching capacitor, with the sampler extracted (`make records`, which runs `signoff sim benches/records.toml` for each bench).

| Target | Bench | Corner | Result |
|---|---|---|---|
| `make records` | `cal_gates` (controller as kit-cell transistors; supply on from the start, rst_n released at 20.05 us, clock from 19 us, calibration, dark and full-scale lines) | tt | Not finished on the routed controller (484e81a): the transient stopped at 24.8 us with 'timestep too small' on the output node of one flip-flop (`_015_`, the Q of a dfrbpq_1 that drives one inverter), after 46.7 CPU minutes. Up to there the calibration ran as in the event-driven `cal` (shr at 20.3 us, shs at 20.6 us, bit 7 kept and bit 6 cleared), but ready had not risen, so there is no figure. The first run on a4bf739 failed differently: the routed netlist's ports were sorted by name, so the column drove them out of order and nothing moved (note "Controller in transistors with its ports out of order"). On the earlier netlist of ORFS's synthesis, before the reset synchroniser: Met: 0.011 mV after trim (residual +0.02 steps), code 130, 52 cycles, gain 0.876, in 58.6 CPU minutes. The event-driven `cal` bench at tt keeps the same code. The first run of this circuit finished its transient in 60.4 CPU minutes, but its measurement failed: the run starts from zero with the supply on, ready and valid rose above half the supply within the first nanosecond, and that glitch was taken as a line. The calibration figures now read ready and the lines after rst_n rises. Earlier versions of the bench were stopped by their 90-minute and 30-minute limits, or failed their operating point. |
| `make records-integration` | `integration` (dark and full-scale lines at line periods of 2.5 and 10 us, 85 C, controller event-driven) | fast_hot, tt and slow_cold at 85 C | Met as a record: 0.5% photoresponse error after 3.9 us of integration at fast_hot, 9.2 us at tt and 10.4 us at slow_cold, in 20.9 CPU minutes. See below. |
| `make records-linearity` | `model_linearity` (block parameters of the corner, then the model on 257 levels from dark to full scale, one a line, 2.5 us lines) | tt, slow_cold, fast_hot | Met: 0.107 / 0.052 / 0.190% of full scale (limit 0.5%), gain 0.878 / 0.874 / 0.884, in 17.8 CPU minutes for the three corners, on d94befa. Model; the parameters come from the schematic blocks and the extracted sampler. See below. |
| `make records-offset` | `model_params` (nominal) and `model_params_mismatch` (30 mismatch samples), then 1,000 calibrations of the model | tt | Met: offset after trim at most 1.14 mV at the pixel node over 1,000 draws, none over 2 mV, on 6c2c5eb (about 22 CPU minutes for the extractions, 1.6 for the draws). Model. See below. The first attempt, on d94befa, failed: the compare deck gave no decision point in any of 12 mismatch samples, so the mismatch samples now leave the decision point out. |
| `make records` | `cal_ramp` (supply ramp from 0 V in 2 us, rst_n released 20 us after the ramp, calibration, dark and full-scale lines, controller event-driven) | tt | Met on a4bf739: 0.041 mV after trim (residual -0.06 steps), code 130, 54 cycles, gain 0.876, in 227 CPU s, after the bench photodiode lost the current step of the kit's soft-breakdown term (note "Whole-column runs stalled on a current step in the bench photodiode") and with x held at vref for the operating point. The first run after those fixes, before the reset synchroniser, read 0.048 mV and 52 cycles. Earlier runs did not finish. They were stopped by the 90-minute limit, by the 60-minute limit on the earlier circuit, and after 13 and 21 CPU minutes with 10 us and 2 us ramps. The run stalled at 1.026 us, with the supply at 0.615 V, where the sense node met the 37 pA step of the kit junction's reverse current at 78 mV. |
| `make records-offset-spread` | `offset_spread` (the model's offset deck: closed-loop output at mid code with both samples at the reset level, 100 mismatch samples a corner, seeds 1 to 100) | tt, slow_cold, fast_hot | Failed as a run: tt sample 67 failed its operating point ('timestep too small'), so the record's row is not measured and make ends in an error. The other 299 runs give a sigma of 6.81 / 6.97 / 6.38 mV at the output (7.77 / 7.98 / 7.24 mV at the pixel node, 99 samples at tt), about 9 CPU seconds a run. The trim range covers more than 10 sigma at each corner (see the note "Offset sigma before trim"). |
| `make records-core` | each drawn block's bench and `line`, `cal` and `noise` at the four crossings of `signoff/crossings.toml`, the core drawn, `benches/records_core.toml` | four crossings | Met on 7788247: see the section on the crossings below. |
| `make records-crossing` | `cal` with 5 mismatch samples (seed 77) and the nominal run, `benches/records_crossing.toml` | ss, 1.08 V, 85 C, wcs passives | Met on a4bf739: at most 0.557 mV after trim (sample 770003; 0.030 to 0.557 over the samples, 0.432 nominal), 54 cycles, codes 116 to 136, gain 0.861, 90 to 97 CPU s a sample. Every operating point converged by the first method. Before the two fixes, samples 770003 and 770005 failed every operating-point method, started from ngspice's transient operating point and had not finished after the bench's 8 minutes, while the other samples took about 2 CPU minutes. See below. |

## Longest integration at 85 C

`make records-integration` runs the `integration` bench of `benches/records.toml` (`signoff sim`, `--samples 0`) at fast_hot, tt and slow_cold, each at 85 C, with line periods of 2.5 and 10 us, and then `benches/integration.py` on the six runs. The sampler is extracted, the other blocks are schematic and the controller runs event-driven. Each run calibrates and reads a dark line, a second dark line and a full-scale line. The last two are judged, because the first integrates since calibration. The full-scale photocharge is the same at both line periods (the capacitance probe of `benches/lib/full_scale.sp`, without its dark term), and the bench photodiode's junction current is measured on two copies and returned to sn.

The photoresponse error is the change of the output for one photocharge (dark and full scale) from the 1.3 us to the 8.8 us integration, as a share of the full-scale output at 1.3 us. It is taken as proportional to the integration time, so the longest integration for 0.5% is 0.5% over the larger change per us.

| Corner | Full scale | Dark output change | Full-scale output change | Rate | Longest integration for 0.5% |
|---|---|---|---|---|---|
| fast_hot (ff, 1.32 V, 85 C) | 265.8 mV | +0.96% | +0.44% | 0.128%/us | 3.9 us |
| tt at 85 C | 262.5 mV | +0.41% | +0.37% | 0.054%/us | 9.2 us |
| slow_cold at 85 C (ss, 1.08 V) | 259.4 mV | +0.23% | +0.36% | 0.048%/us | 10.4 us |

The six runs took 20.9 CPU minutes (2.0 to 2.6 minutes at 2.5 us, 4.2 to 5.1 minutes at 10 us). At fast_hot the dark sense-node level falls by 3.2 mV more in the long integration, and the dark output rises by 2.5 mV, so most of the dark change is leakage onto the sense node. The bench photodiode's junction leaks 0.33 to 0.39 nA at 85 C, which the bench leaves out. The first run of the bench at fast_hot gave the same figures but failed in signoff, because the deck printed the photodiode's current from a vector that it had not saved.

## Records on the model

The model (`model/column_model.sv`, see the model document) takes its parameters from the block decks of `model/extract.py` at the corner of the run: schematic blocks and the extracted sampler, as in the whole-column benches. Its agreement with the transistors is the CI row `model_agreement` (0.58, 0.25 and 1.00 mV at tt, slow_cold and fast_hot from `signoff sim signoff/column.toml model` on 554d9aa).

### Linearity over 257 levels

`make records-linearity` runs the command bench `model_linearity` at each corner. It finds the full-scale photocurrent from the model's own sense-node equation (0.30 V from the reset sample to the signal sample), feeds 257 levels from dark to full scale, one a line, and fits a least-squares line to the output against the sense-node difference.

| Corner | INL | Gain | Pixel swing above the dark line | Full-scale photocurrent |
|---|---|---|---|---|
| tt | 0.107% | 0.878 | 296.5 mV | 5.85 nA |
| slow_cold | 0.052% | 0.874 | 299.2 mV | 6.16 nA |
| fast_hot | 0.190% | 0.884 | 285.4 mV | 5.35 nA |

The swing above the dark line is under 0.30 V because the dark line already falls by the sense node's leakage (21 mV at fast_hot). The whole-column `inl` bench reads 0.052 / 0.036 / 0.117% on 17 levels (sampler extracted), so the model's cubic of the follower overstates the bend at tt and fast_hot by up to 0.07% of full scale.

### Offset after trim over 1,000 draws

`make records-offset` extracts the parameters once without mismatch (`model_params`, which gives the decision point) and 30 times with the kit's mismatch (`model_params_mismatch`, seeds 1 to 30, every parameter except the decision point). Each of `offset_v` and the eight trim steps is then drawn from a normal distribution with the mean and sigma of the 30 samples, independently, with a fixed seed (`model/records.py`), and the model calibrates once for each of 1,000 draws (`model/offset_tb.sv`). The offset after trim is the closed-loop error left by the kept code, over the model's pixel-to-output gain.

| Term over the 30 samples | Mean | Sigma |
|---|---|---|
| offset_v at the output | -2.41 mV | 7.21 mV |
| trim_step0 | 0.5647 mV | 0.0048 mV |
| trim_step7 | 72.93 mV | 0.046 mV |
| decision_v (nominal, not drawn) | 0.355 mV | |

| Offset after trim at the pixel node | Draws |
|---|---|
| 0 to 0.25 mV | 742 |
| 0.25 to 0.5 mV | 239 |
| 0.5 to 0.75 mV | 9 |
| 0.75 to 1 mV | 9 |
| 1 to 1.5 mV | 1 |
| 1.5 to 2 mV | 0 |
| over 2 mV | 0 |

The largest is 1.14 mV and the mean 0.18 mV, against the specification's 2 mV. The few draws above half a step fall where the drawn trim steps leave a gap between two codes. The decision point is not drawn, because each copy of the compare deck carries its own mismatch and its grid then has no common zero: the first attempt (12 samples with the decision point) failed in every sample for that reason. The whole-column `cal` bench with 10 mismatch samples a corner, which includes the decision point's mismatch, reads residuals of -0.76 to +1.11 steps (CI), wider than the model's draws.

## Crossings

Each block's shortest bench and `line`, `cal` and `noise` were run once at five crossings with `signoff sim` of a copy of `signoff/column.toml` with the crossings added as corners (`--samples 0`). The whole-column benches simulate the extracted sampler, and the rest is schematic. The crossings are ss at 1.08 V and 85 C (wcs passives), ff at 1.08 V at -20 C and at 85 C (bcs passives), and the passives against the transistors: ss at 1.08 V and -20 C with bcs passives, and ff at 1.32 V and 85 C with wcs passives. `compare`, `settle`, `inl` and `supply_step` were not run there.

| Bench | Worst at the crossings | Where | Row |
|---|---|---|---|
| `noise` (85 C) | 422 uV (374 to 422) | ss, 1.08 V, bcs passives | met (450) |
| `cal` | 0.87 mV after trim, 52 cycles | ss, 1.08 V, 85 C | met (2 mV, 64) |
| `line` | gain 0.865 to 0.889; supply current 121 to 204 uA | ff, 1.08 V, 85 C for the current | gain met; the current row applies at tt alone |
| `loop` | 69.8 deg | ff, 1.08 V, 85 C | met (50) |
| `ota` | 72.3 dB, out at 0.549 V | ff, 1.08 V, 85 C | met (70) |
| `hold` | 0.151 mV | ff, 1.32 V, 85 C, wcs passives | met (0.2) |
| `startup` | 10.5 us | ss, 1.08 V, 85 C | met (20) |
| `pixel` | 0.830 at the reset end, 0.834 at the signal end | ss, 1.08 V, 85 C | met (0.75) |
| `bootswitch` | 1070 Ohm, 1.39 V stress | ss with bcs passives; ff at 1.32 V | met (2 kOhm, 1.65 V) |
| `switches` | 1423 Ohm | ss with bcs passives | met (2 kOhm) |
| `sampler` | hold match -0.23 mV, droop -0.08 mV | ff, 1.08 V | droop met (0.5 mV, a row since added); the match has no row |

No block stopped working at a crossing. The supply current at ff, 1.08 V and 85 C (204 uA) lies above the 200 uA that the specification sets at the typical corner. The noise row at the four crossings of `signoff/crossings.toml` is part of CI.

### Second run after the hold matching capacitor

The matching capacitor from hr to br in the sampler, the half-step network of six units and the smaller Miller switch came after the run above. `line`, `cal`, `ota`, `loop` and `hold` were run again at the same five crossings (`signoff sim` of the same copy, `--samples 0`, sampler extracted, the rest schematic). The first `line` run at ss, 1.08 V and 85 C failed its operating point, because the hold plates' paths to vref had been taken out of the column benches; it was repeated with them back (see the note "Readout noise taken from an amplifier stuck at a rail").

| Bench | Worst at the crossings | Where | Row |
|---|---|---|---|
| `cal` | 0.59 mV after trim (0.16 to 0.59), residual -0.69 to +0.90 steps, 52 cycles | ff, 1.32 V, 85 C, wcs passives | met (2 mV, 64) |
| `line` | gain 0.861 to 0.885; supply current 121 to 204 uA | ff, 1.08 V, 85 C for the current | gain met; the current row applies at tt alone |
| `loop` | 74.6 deg | ff, 1.08 V, 85 C | met (50) |
| `ota` | 72.4 dB, out at 0.549 V | ff, 1.08 V, 85 C | met (70) |
| `hold` | 0.152 mV | ff, 1.32 V, 85 C, wcs passives | met (0.2) |

No row was missed. The supply current at ff, 1.08 V and 85 C is again 204 uA.

### Third run with the drawn core

With the cds_amp and the trim array drawn, `make records-core` on 7788247 ran each drawn block's own bench and `line`, `cal` and `noise` once at the four crossings of `signoff/crossings.toml` (`signoff sim benches/records_core.toml`, `--samples 0`). The whole-column benches simulate the extracted sampler, cds_amp (fingers merged) and trim array, and the rest is schematic. The crossings are ss at 1.08 V and 85 C with bcs passives, ff at 1.08 V at -20 C and at 85 C (bcs passives), and ff at 1.32 V and 85 C with wcs passives. The runs took about 1,260 CPU seconds.

| Bench | Worst at the crossings | Where | Row |
|---|---|---|---|
| `noise` (85 C) | 294 uV (267 to 294); 252 and 226 uV at gains 2 and 4 | ss, 1.08 V, bcs passives | met (450, and the 300 uV stretch row) |
| `cal` | 1.01 mV after trim (0.02 to 1.01), residual -0.63 to +1.36 steps of 0.64 mV, 54 cycles | ff, 1.32 V, 85 C, wcs passives | met (2 mV, 64) |
| `line` | gain 0.862 to 0.877; supply current 143 to 204 uA | ff, 1.08 V, 85 C for the current | gain met; the current row applies at tt alone |
| `sampler_match` | -0.327 mV | ff, 1.08 V, -20 C | met (0.5 mV) |
| `half_step` | 0.480 to 0.483 steps of the drawn trim array | every crossing | met (0.4 to 0.6) |
| `trim_binary` | -0.082 steps | ff, 1.08 V, 85 C | met (0.5 step) |

No row was missed. The residual of +1.36 steps at ff, 1.32 V, 85 C with wcs passives is the widest that a nominal `cal` run has shown. It means that the search's decision lay about one step from where the half step puts it at that crossing, where `compare` is not run, and it leaves 1.01 mV against the 2 mV row. We did not trace it further. The noise at the worst crossing fell from 298 uV (core schematic, CI run on 3b022ae) to 294 uV.

## Calibration at ss, 1.08 V, 85 C with slow passives

`make records-crossing` runs `cal` from `benches/records_crossing.toml`, which adds this crossing as its own corner (`slow_low_hot`), with five mismatch samples at seed 77 (`770001` to `770005`). The sampler is extracted, and the other blocks are schematic. The rows are those of `cal` in `signoff/column.limits.toml`.

| Run | Operating point | Offset after trim | Residual | Code |
|---|---|---|---|---|
| nominal | dynamic gmin | 0.432 mV | -0.65 steps | 129 |
| 770001 | dynamic gmin | 0.501 mV | -0.76 steps | 131 |
| 770002 | dynamic gmin | 0.030 mV | -0.05 steps | 116 |
| 770003 | dynamic gmin | 0.557 mV | -0.84 steps | 128 |
| 770004 | dynamic gmin | 0.453 mV | -0.68 steps | 136 |
| 770005 | dynamic gmin | 0.403 mV | -0.61 steps | 134 |

These figures come from `make records-crossing` on a4bf739, with the reset synchroniser and the photodiode without its series resistance. The runs took 90 to 97 CPU s each. All rows are met: at most 0.557 mV against 2 mV, 54 cycles against 64, and a sigma before trim of 5.37 mV over the five samples. The first run after the fixes, on the controller without its synchroniser, read 0.057 to 0.586 mV and 52 cycles with the same codes.

The same command on a copy of `signoff/column.toml` with this corner added, before the fixes, gave three results that finished (0.459 mV nominal, 0.527, 0.056 and 0.478 mV for samples 1, 2 and 4, in about 2 CPU minutes each). Samples 3 and 5 failed dynamic gmin, true gmin and source stepping, started ngspice's transient operating point and hung. Two causes were found (design notes "Whole-column runs stalled on a current step in the bench photodiode" and "Summing node without a DC path at the operating point"):

1. The kit junction used as the bench photodiode steps its reverse current by 37 pA at 27 C (172 pA at 85 C) at 3 n Vt, because ngspice adds its soft-breakdown term only beyond that voltage. Any transient that starts from zero stalls there. With the smooth bench photodiode alone, all five samples finished (99.9 to 120.3 CPU s), and sample 5's operating point converged.
2. Sample 3's operating point still failed, and it finished only from the transient fallback (0.537 mV). The summing node x floats at the operating point, and no path but gmin and leakage sets it. Holding x at vref with `.ic` while the operating point is solved makes it converge by the first method.
