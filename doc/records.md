# Records of runs outside CI

Runs that are too long for CI are make targets. Their results, failures too, are kept here.

| Target | Bench | Corner | Result |
|---|---|---|---|
| `make records` | `cal_ramp` (supply ramp from 0 V, rst_n released 20 us after the ramp, calibration, dark and full-scale lines) | tt | Not finished. With a 10 us ramp the run was stopped after 13 CPU minutes, and with a 2 us ramp after 21 CPU minutes, both without a figure. The transient slows to very small steps while the supply ramps. The case stays open on the pending list. |
