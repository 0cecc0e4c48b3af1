* Calibration after reset, then a dark and a full-scale line.
.param tline0=7.55u tline=2.5u trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u
.include benches/lib/full_scale.sp

* line 0 dark, line 1 full scale
vlevel level 0 pwl(0 0 8.7u 0 8.701u 1)

