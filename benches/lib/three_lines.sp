* Calibration, then a dark, a half-scale and a full-scale line at 10 MHz
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline=2.5u trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u
.include benches/lib/full_scale.sp

* line 0 dark (integrated since calibration), line 1 half, line 2 full scale
vlevel level 0 pwl(0 0 8.7u 0 8.701u 0.5 11.2u 0.5 11.201u 1)

.control
tran 1n 13.8u
.endc
.include benches/lib/column_waves.sp
