* Calibration after reset, then a dark and a full-scale line.
* The photocurrent is one fixed value here, because cal_gates starts with uic, and the probe
* pixels of the full-scale scheme then hold the time step at tens of picoseconds. The offset
* needs two distinct levels only.
.param tclk0=0 tline0=7.55u tline=2.5u iph_full=5.6n trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u

* line 0 dark, line 1 full scale
iph pd 0 pwl(0 0 8.7u 0 8.701u {iph_full})
