column readout: trim search, then dark and full-scale lines, controller event-driven
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/lib/cal_lines.sp

.control
tran 1n 11.2u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) i(vdd) v(xcol.shs) v(xcol.shr) v(xcol.p0) v(xcol.p1) v(xcol.p2) v(xcol.p3) v(xcol.p4) v(xcol.p5) v(xcol.p6) v(xcol.p7)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
