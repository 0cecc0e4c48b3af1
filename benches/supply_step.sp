column readout: trim at one supply, read after a step to the other end of its range
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tline0=7.55u tline=2.5u iph_full=5.6n trst=2.05u
* calibration ends near 6.6 us, then the supply rises by 0.24 V
.param vdd_start={vdd} tramp=1n vdd_step=0.24 tstep=7.5u

* lines 0 to 3 let the bias filter follow the step and are not judged, then a dark line
* and a full-scale line
iph pd 0 pwl(0 0 18.7u 0 18.701u {iph_full})

.control
tran 1n 21.3u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) i(vdd) v(xcol.shs) v(xcol.shr) v(xcol.p0) v(xcol.p1) v(xcol.p2) v(xcol.p3) v(xcol.p4) v(xcol.p5) v(xcol.p6) v(xcol.p7)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
