column readout: trim at one supply, read after a step to the other end of its range
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline=2.5u trst=2.05u
* calibration ends near 7.4 us, then the supply rises by 0.24 V
.param vdd_start={vdd} tramp=1n vdd_step=0.24 tstep=7.5u
.include benches/lib/full_scale.sp

* lines 0 to 3 let the bias filter follow the step and are not judged, then a dark line
* and a full-scale line
vlevel level 0 pwl(0 0 18.7u 0 18.701u 1)

.control
tran 1n 21.3u
.endc
.include benches/lib/column_waves.sp
.end
