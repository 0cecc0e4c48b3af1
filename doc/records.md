# Records of runs outside CI

Runs that are too long for CI are make targets. Their results, failures too, are kept here. The runs below were made at tt with the circuit as it stands after the fixes F1 to F8 and the hold matching capacitor, with the sampler extracted (`make records`, which runs `signoff sim benches/records.toml` for each bench).

| Target | Bench | Corner | Result |
|---|---|---|---|
| `make records` | `cal_gates` (controller as kit-cell transistors; supply on from the start, rst_n released at 20.05 us, clock from 19 us, calibration, dark and full-scale lines) | tt | Met: 0.011 mV after trim (residual +0.02 steps), code 130, 52 cycles, gain 0.876, in 58.6 CPU minutes. The event-driven `cal` bench at tt keeps the same code. The first run of this circuit finished its transient in 60.4 CPU minutes, but its measurement failed: the run starts from zero with the supply on, ready and valid rose above half the supply within the first nanosecond, and that glitch was taken as a line. The calibration figures now read ready and the lines after rst_n rises. Earlier versions of the bench were stopped by their 90-minute and 30-minute limits, or failed their operating point. |
| `make records` | `cal_ramp` (supply ramp from 0 V in 2 us, rst_n released 20 us after the ramp, calibration, dark and full-scale lines, controller event-driven) | tt | Not finished. Stopped by its 90-minute limit without a figure, as was the run of the earlier circuit after 60 minutes. Earlier attempts with a 10 us ramp and a 2 us ramp were stopped after 13 and 21 CPU minutes. The operating point at 0 V fails and falls back on a transient start. This run was made before the hold plates' paths to vref returned to the column benches. The case stays open on the pending list as `cal_ramp`. |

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
| `sampler` | hold match -0.23 mV, droop -0.08 mV | ff, 1.08 V | no row |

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
