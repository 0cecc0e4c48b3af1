column readout: nine levels over the pixel swing
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tline0=7.55u tline=2.5u iph_full=5.6n trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u

* one level a line, from dark to full scale
iph pd 0 pwl(0 0 8.7u {iph_full*0/8} 8.701u {iph_full*1/8} 11.2u {iph_full*1/8} 11.201u {iph_full*2/8} 13.7u {iph_full*2/8} 13.701u {iph_full*3/8} 16.2u {iph_full*3/8} 16.201u {iph_full*4/8} 18.7u {iph_full*4/8} 18.701u {iph_full*5/8} 21.2u {iph_full*5/8} 21.201u {iph_full*6/8} 23.7u {iph_full*6/8} 23.701u {iph_full*7/8} 26.2u {iph_full*7/8} 26.201u {iph_full*8/8})

.control
tran 1n 29.4u
.endc
.include benches/lib/column_waves.sp
.end
