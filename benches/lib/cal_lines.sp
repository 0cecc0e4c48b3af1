* Calibration after reset, then a dark and a full-scale line.
.param tline0=7.05u tline=2.5u iph_full=5.6n

* line 0 dark, line 1 full scale
iph pd 0 pwl(0 0 8.2u 0 8.201u {iph_full})

.control
tran 1n 10.7u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) i(vdd) v(xcol.shs) v(xcol.shr) v(xcol.p0) v(xcol.p1) v(xcol.p2) v(xcol.p3) v(xcol.p4) v(xcol.p5) v(xcol.p6) v(xcol.p7)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
