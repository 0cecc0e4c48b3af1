column readout: calibration, then a full-scale ramp of five levels for the model comparison
.include {header}
.include {netlist}
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include {pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline={tline} trst=2.05u
.param vdd_start={{vdd}} tramp=1n vdd_step=0 tstep=40u
.include benches/lib/full_scale.sp

* GAIN
* The line period grows with the gain's settling cycles, so the integration from the reset sample
* stays 1.3 us. ngspice keeps the last .param, and the swing and gain pins follow gain.
.param gain={gain} tintegrate={tintegrate}

* LEVELS
* One level a line in quarters of full scale, dark first.
vlevel level 0 pwl({levels})
.save @bph[i]

.control
set num_threads=1
tran 1n {stop}
set wr_singlescale
set wr_vecnames
wrdata {out}/waves.txt v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) v(xcol.shs) v(xcol.shr) v(xcol.p0) v(xcol.p1) v(xcol.p2) v(xcol.p3) v(xcol.p4) v(xcol.p5) v(xcol.p6) v(xcol.p7) @bph[i]
.endc
.end
