# Half step on the drawn network

The half-step network (one unit from x to half_mid, three to the plate, two to vss) was drawn as a column of six MIMs beside the left CF dummy. Its row, `half_step` in `signoff/cds_amp.toml`, must read 0.4 to 0.6 trim steps on the extracted cds_amp.

## What was seen

- The first bench took the charge on x as `meas tran ... integ i(vx)`. On the schematic at tt it read 0.346 steps with ngspice's default largest step, and 0.293 to 0.413 steps as the step was cut from 0.5 to 0.05 ns, while half_mid settled to the same 185.5 mV in every run.
- The first drawing put all half_mid top plates under one TopMetal1 piece that also covered the vss units' Metal5 strap to the dummy, and ran the half_mid line and the x trunk across each other. Extracted (`signoff extract signoff/cds_amp.toml cds_amp`), half_mid had 5.29 fF to vss, 1.05 fF to x and 0.85 fF to half_plate, and x had 0.11 fF to half_plate directly.

## Cause

- The current through vx is a spike of about 1 ns. `meas` integrates the saved points by the trapezoidal rule while the simulator steps the charges by gear, so the two disagree on a spike that spans a few steps.
- Magic gives TopMetal1 37 aF/um of fringe to the substrate and 162/(s + 0.343) aF/um of sidewall, so every um of half_mid line costs about 0.08 fF. TopMetal1 over Metal5 adds 43 aF/um2 and 66 aF/um at its edges.

## Fix

- vx and the source of the reference unit each feed a current-controlled source into 1 pF, read before and after the edge. A 100 MOhm resistor across it carries the leakage that flows before the edge. At tt the schematic then reads 0.4716 steps with a largest step of 1 ns and 0.4718 with 0.05 ns.
- The vss units join the dummy's plate by Metal5 below the x unit and away from half_mid's TopMetal1, the half_mid line lies on the left of the column and the x strap and trunk on the right, so they no longer cross.

half_mid now has 5.93 fF of wiring (4.31 fF to vss, 0.74 fF to x, 0.70 fF to half_plate), and x 0.07 fF to half_plate. The two legs' parasitics nearly cancel, so the network keeps its six units:

| Corner | Extracted | Schematic |
|---|---|---|
| tt | 0.495 steps | 0.464 steps |
| slow_cold | 0.499 steps | 0.469 steps |
| fast_hot | 0.487 steps | 0.441 steps |

The figures come from `signoff sim signoff/cds_amp.toml half_step --corner C`, with `--schematic` for the right-hand column. The schematic reads below 0.5 because the reset's channel charge lowers half_mid by 14.5 mV at tt when cal_b falls.
