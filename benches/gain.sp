column readout: gain 1, then the selected gain after a new reset and calibration
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline=2.5u trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u
.param gain=4 gain_first=1 tgain=11.35u
.include benches/lib/full_scale.sp

* Full scale of gain 1 in the first part, of the selected gain in the second, whose lines
* integrate for settle_extra less
.param swing=0.3 tintegrate={tline-1.2u}
vlevel level 0 pwl(0 0 8.7u 0 8.701u 1 11.2u 1 11.201u 0 18.7u 0 18.701u {(tline-1.2u)/(gain*(tline-1.2u-settle_extra))})

* The lines at 12.55 and 15.05 us fall in the second calibration and are ignored.
.control
tran 1n 22.3u
.endc
.include benches/lib/column_waves.sp
.end
