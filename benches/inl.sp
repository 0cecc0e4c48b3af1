column readout: nine levels over the pixel swing
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tline0=7.05u tline=2.5u iph_full=5.6n

* one level a line, from dark to full scale
iph pd 0 pwl(0 0 8.200u {iph_full*0/8} 8.201u {iph_full*1/8} 10.700u {iph_full*1/8} 10.701u {iph_full*2/8} 13.200u {iph_full*2/8} 13.201u {iph_full*3/8} 15.700u {iph_full*3/8} 15.701u {iph_full*4/8} 18.200u {iph_full*4/8} 18.201u {iph_full*5/8} 20.700u {iph_full*5/8} 20.701u {iph_full*6/8} 23.200u {iph_full*6/8} 23.201u {iph_full*7/8} 25.700u {iph_full*7/8} 25.701u {iph_full*8/8})

.control
tran 1n 28.9u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) i(vdd) v(xcol.shs) v(xcol.shr) v(xcol.p0) v(xcol.p1) v(xcol.p2) v(xcol.p3) v(xcol.p4) v(xcol.p5) v(xcol.p6) v(xcol.p7)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
