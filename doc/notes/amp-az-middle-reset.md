# Middle-node reset of the az T switch

The az switch between x and out is a T: a small NMOS on x (xazx_n), a transmission gate on out and a reset (xazr) that holds the middle node at vref while az is low. Without xazr the `hold` row figure at fast_hot stays where it is, so it was not clear that the reset did anything.

## Case that it guards

With az low, both halves of the out gate are off, and their leakage pulls the middle node towards out. In compare mode out sits at a rail. With out high, the middle node rises above x, and the NMOS on x is then held off with its gate 0.38 V below its source. With out at the low rail, the middle node falls to about 40 mV, the NMOS on x has its gate at its source, and its subthreshold current pulls x down.

We ran the `hold` deck at fast_hot with the middle node probed (`signoff sim` of a scratch configuration, schematic), on the design and on a copy without xazr. The drift is that of x from 1 us to 5 us.

| Copy | Out | Middle node at 5 us | Drift of x |
|---|---|---|---|
| with xazr | low rail (0.039 V) | 0.400 V | +0.161 mV |
| with xazr | high rail (1.316 V) | 0.400 V | +0.190 mV |
| without xazr | low rail (0.039 V) | 0.040 V | -0.089 mV |
| without xazr | high rail (1.316 V) | 1.046 V | +0.190 mV |

Without xazr the copy with out low moves by -0.25 mV over 4 us against the design, which is about 1 mV at the pixel node and 1.6 trim steps at x. The row figure `x_drift_mv` does not show it, for two reasons:

- It is the larger magnitude of the two copies, and the copy with out high does not change.
- In the copy with out low, the new current opposes the leakage that raises x, so the magnitude falls from 0.161 to 0.089 mV.

The search sets out high or low for each bit by its decision, so the share of the 4 us spent at the low rail depends on the code. In the `cal` bench at fast_hot (`signoff sim signoff/column.toml cal --corner fast_hot --samples 0`, sampler extracted, other blocks schematic) the copy without xazr keeps code 129 instead of 130. Both offsets lie within the row, and both residuals within about half a step, so the run moves by one code but fails nothing.

| Copy | Code | Offset after trim | Residual |
|---|---|---|---|
| with xazr | 130 | +0.323 mV | +0.50 steps |
| without xazr | 129 | -0.278 mV | -0.43 steps |

## Decision

xazr stays, and its comment in `spice/cds_amp.sp` now names the case. It costs one 1u/1u device on a node that is not on the signal path.
