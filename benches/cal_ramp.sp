column readout: supply ramp, rst_n released 20 us later, trim search, dark and full-scale lines
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=25.55u tline=2.5u iph_full=5.6n trst=20.05u
.param vdd_start=0 tramp=2u vdd_step=0 tstep=40u

* line 0 dark, line 1 full scale
iph pd 0 pwl(0 0 26.7u 0 26.701u {iph_full})

.control
tran 1n 29.2u
.endc
.include benches/lib/column_waves.sp
.end
