* Waveforms for benches/measure.py, written after the deck's own transient; the vector
* names are those of its ALIASES table.
.control
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) i(vdd) v(xcol.shs) v(xcol.shr) v(xcol.p0) v(xcol.p1) v(xcol.p2) v(xcol.p3) v(xcol.p4) v(xcol.p5) v(xcol.p6) v(xcol.p7) v(gain0) v(gain1)
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
