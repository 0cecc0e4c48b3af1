# Records of runs outside CI

Runs that are too long for CI are make targets. Their results, failures too, are kept here. The two runs below were made at tt with the schematic sampler and the pixel, amplifier and controller as they stood before the fixes F1 to F8 of the design review.

| Target | Bench | Corner | Result |
|---|---|---|---|
| `make records` | `cal_gates` (controller as kit-cell transistors; supply on from the start, rst_n released at 20.05 us, clock from 19 us, calibration, dark and full-scale lines) | tt | Not finished. The run was stopped by its 90-minute limit without a figure. Before this, the bench started from an operating point, which ngspice could not find for the transistor flip-flops (gmin and source stepping and the transient start all failed), and before that from `uic` with rst_n released at 2.05 us, before the bias had settled, which the datasheet does not allow; that version did not finish within 30 CPU minutes. The row offset_after_trim_gates of benches/records.toml is unmet for want of a figure, and the case stays open on the pending list as `cal_gates`. |
| `make records` | `cal_ramp` (supply ramp from 0 V in 2 us, rst_n released 20 us after the ramp, calibration, dark and full-scale lines, controller event-driven) | tt | Not finished. Stopped by its 60-minute limit without a figure (now 90 minutes). Earlier attempts with a 10 us ramp and a 2 us ramp were stopped after 13 and 21 CPU minutes. The operating point at 0 V also fails and falls back on a transient start. The case stays open on the pending list as `cal_ramp`. |
