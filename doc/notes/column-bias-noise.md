# Bias noise dominated the sampled follower term

The first `noise` run at fast_hot gave 289 uV at the pixel node for the follower, sink and row switch, against about 100 uV in the plan's budget, and 411 uV in total (schematic).

## Cause

A per-device breakdown of the `.noise` run on the column node showed the constant-gm core on top: the degeneration resistor (64 uV at the column) and the two PMOS mirrors (53 and 52 uV), ahead of the follower itself. nbias had no filtering, so the core's wide-band noise reached the sink gate and, through the sink, the column.

## Fix

The bias block now drives nbias through a triode NMOS of about 0.6 MOhm into a 3 pF gate capacitor, which puts the corner near 80 kHz, below the double-sampling corner of a 2.5 us line. nbias carries no DC current, so the filter costs no headroom. The follower term fell to 148 uV and the total to 312 uV at fast_hot (`noise` bench, schematic). Start-up of the column current within 2% grew from about 1 us to 3.6 to 4.7 us (`startup` bench, three corners), inside the 20 us row.
