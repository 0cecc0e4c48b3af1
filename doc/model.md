# Column model

`model/column_model.sv` is a real-number SystemVerilog model of the column around the controller itself (`rtl/column_ctrl.sv`, instantiated, not copied). It advances in steps of 1 ns and follows the column's equations.

- The sense node is held at vdd while the reset is on and starts from `sn_reset_v` when it opens. It then integrates the photocurrent and its own leakage on its capacitance, dV/dt = -(I_ph + I_leak(V)) / C_sn(V), with C_sn and I_leak as polynomials in u = v(sn) - vdd.
- The column follows the sense node through the follower's cubic, col = fol0 + fol1 u + fol2 u^2 + fol3 u^3, which carries the curvature near the reset level.
- Each hold sample is taken on the falling edge of its switch as shift + gain x col.
- At transfer the output settles with one pole towards

      out = vref + offset_v + L (c_r (V_hr - V_hr,cal) - c_s (V_hs - V_hs,cal)) / c_f + trim(p)

  where V_hr,cal and V_hs,cal are the held levels of the offset extraction (both samples at `offset_col_v`), L = 1 / (1 + 1 / (A beta)) is the loss of the finite open-loop gain A with the feedback factor beta = c_f / (c_f + c_r + c_s + c_x), and the pole is at beta times the OTA's unity-gain frequency.
- trim(p) adds `trim_stepk` for every bit k that differs from mid-scale (128) upwards and subtracts it for every bit below.
- In compare mode cmp is high, which keeps the bit, while the closed-loop error out - vref lies below `decision_v`.
- The gain is a parameter of the same equation. The controller's unit outputs (cfu) say which CF units have their plates on out, and c_f in the equation, in beta and in the trim term becomes c_loop = c_f x (units in the loop) / 4. The idle units left out for vref after az, which leaves their charge (c_f - c_loop) (out_az - vref) on x, with out_az the output when az opened. The compare decision is taken on the charge on x in volts at the output of the whole CF, so the search finds the same code in every mode.

## Parameters

`model/extract.py` writes one `name value` line for each parameter (SI units) from block simulations at the corner that signoff sets. Its decks are under `model/decks/`. They include the corner's header and netlist, so the sampler is its extraction wherever the column benches simulate it, and every deck carries the 1 TOhm node shunt of the whole-column benches.

| Parameters | Deck | Simulation |
|---|---|---|
| sn_reset_v | `pixel.sp` | pixel with the bench photodiode, reset released from a kit buffer |
| sn_cap0 to sn_cap2, sn_leak0, sn_leak1 | `pixel.sp` | AC current and DC current of the sense node at 11 levels from vdd - 0.45 V to vdd + 0.05 V |
| fol0 to fol3 | `pixel.sp` | DC sweep of the pixel with col_sink, bias and the column's wire load |
| hold_gain_r, hold_shift_r, hold_gain_s, hold_shift_s | `hold.sp` | extracted sampler holding column levels of 0.3, 0.6 and 0.9 V |
| c_r, c_s, c_f, c_x | `caps.sp` | port charges of the sampler and cds_amp in the transfer state at 100 kHz |
| ota_gain, ota_gbw_hz | `caps.sp` | OTA in transfer with its loop opened at xa |
| trim_step0 to trim_step7 | `trim.sp` | charge of each trim bit into x held at vref, over c_f |
| offset_v, offset_col_v | `offset.sp` | sampler, cds_amp and trim array through one calibration start with the pixel held in reset |
| decision_v | `benches/compare.sp` | the compare bench's deck with the corner's header and netlist; half a step above the closed loop's zero plus the measured decision offset |

The model reads the file named by `+params=`. Every parameter of the table, together with vdd and vref from the corner and the bench, must appear exactly once. A missing, repeated or unknown name stops the model with a `$fatal` that names it.

Each fit and reader in `model/extract.py` has tests in `tests/test_model_extract.py`. A failed simulation, a missing or non-numeric figure and a parameter outside its plausibility range each stop the extraction with a one-line reason.

## Comparison with the transistors

The command bench `model` (`model/bench.py`) extracts the parameters, runs the whole column at the same corner on a full-scale ramp of five levels (`model/decks/ramp.sp`: calibration, then a dark line and four lines in quarters of full scale, controller event-driven, sampler extracted), and runs the model in Icarus (`model/ramp_tb.sv`) with the photocurrent that the transistor run recorded and the same clock, reset and line edges. Both outputs are read with the line measurement of the column benches. `err_mv` is the largest difference of out - vref over the five lines and is held to 2 mV by the specification's row. The bench also prints the model's gain and code beside the transistors' ones. It writes its files into its own run folder only.

With `--gain 1 --gain 4`, as signoff runs it, the same bench then runs the comparison again at gain 4 with a quarter of the pixel swing, on the same parameters, in the subfolder `gain4` of its run folder. Those lines are longer by the 7 cycles that valid is held back at gain 4, so that the integration and the place of each level change stay those of gain 1. The figures of a further gain carry its suffix (`err_gain4_mv`, `offset_transistor_gain4_mv`, `gain_transistor_gain4`), and `gain_error_gain4_pct` is the transistors' gain at gain 4 against four times theirs at gain 1. The project's rows hold `err_gain4_mv` to 2 mV (`model_agreement_gain4`), `gain_error_gain4_pct` within 2% (`gain_ratio_gain4`) and `offset_transistor_gain4_mv` to 2 mV (`offset_after_trim_gain4`). One extraction serves both gains; until the CI run on d9d639e the gain-4 comparison was a bench of its own with its own extraction, and the gain-4 rows of gain and offset came from the `gain` bench.

The command bench `model_trim` (`model/bench.py --calibration`) extracts the same parameters and runs the model alone: calibration, then a dark and a full-scale line at the full-scale photocurrent of the model's own sense-node equation. Its offset after trim at the pixel node is the row `model_offset` (2 mV), on which the planted fault of an unconnected C_S unit is judged, so that the fault reruns the block decks and not the transistor ramp.

| Corner | err_mv | Worst line | Gain, model / transistors | Code, model / transistors |
|---|---|---|---|---|
| tt | 0.58 mV | full scale | 0.877 / 0.876 | 130 / 130 |
| slow_cold | 0.25 mV | full scale | 0.873 / 0.873 | 130 / 130 |
| fast_hot | 1.00 mV | quarter scale | 0.883 / 0.881 | 128 / 130 |

These come from `signoff sim signoff/column.toml model` at each corner on 554d9aa, with the sampler extracted and the other blocks schematic. Each corner took about 5.8 CPU minutes, of which the compare deck is 1.7 and the transistor ramp 3.4. At fast_hot the model keeps code 128 where the transistors keep 130, because its decision point (a quarter step below the design's half step, from the compare deck's grid) and its offset leave the error of code 129 just above the decision. The two codes are 1.1 mV apart at the output, most of that corner's difference.

`model_trim` reads 0.16, 0.07 and 0.62 mV at tt, slow_cold and fast_hot after 52 cycles, with codes 130, 130 and 128, in about 2.5 CPU minutes a corner (`signoff sim signoff/column.toml model_trim` on 554d9aa). With the reset synchroniser the CI run on a4bf739 read 0.17, 0.07 and 0.57 mV after 54 cycles. With the planted fault applied, the same bench at tt reads 27.2 mV, because the lost C_S unit leaves an offset beyond the trim range and the search ends at code 0.

## Records on the model

Runs too long for CI use the model, as make targets whose results are kept in the records of runs outside CI.

- `make records-linearity` finds the full-scale photocurrent from the model's sense-node equation and reads 257 levels from dark to full scale at each corner. The INL is 0.107 / 0.052 / 0.190% of full scale at tt / slow_cold / fast_hot, against 0.5%.
- `make records-offset` extracts the parameters at 30 mismatch samples at tt, draws `offset_v` and the eight trim steps 1,000 times from normal distributions fitted to them, and calibrates the model once for each draw. The offset after trim at the pixel node is at most 1.14 mV, and 742 draws lie under 0.25 mV. The decision point stays at its nominal value, because the compare deck gives none under mismatch.

## Limits

The model has no noise, no slewing and no supply dependence. The OTA offset and every charge injection enter through the one lumped `offset_v`, which is measured with both samples at the reset level, so a charge injection that changes with the column level shows only through the hold lines. The leakage of the hold nodes is not modelled.
