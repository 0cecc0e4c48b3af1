column readout: settling after the sample edge, dark, full-scale and dark lines
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline=2.5u iph_full=5.6n trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u

* full scale of the selected gain
iph pd 0 pwl(0 0 8.7u 0 8.701u {iph_full/gain} 11.2u {iph_full/gain} 11.201u 0)

.control
tran 1n 14.4u
.endc
.include benches/lib/column_waves.sp
.end
