* Column under test with its bench sources and loads. The deck sets tclk0 (first clock edge), tline0 (first line
* edge), tline (line period), trst (rst_n release), the supply program (vdd_start, tramp,
* vdd_step, tstep) and the photocurrent, either through benches/lib/full_scale.sp or as its
* own source iph from pd to vss.
*
* TIME STEP
* Every whole-column deck caps the step at 1 ns (tran 1n). With a 5 ns cap, two of about 60
* runs stopped on 'timestep too small' 2.6 ns after a rising clock edge, where the controller's
* outputs change (note "CI at 50 minutes with the gain modes").

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 {vdd_start} {tramp} {vdd} {tstep} {vdd} {tstep+0.3u} {vdd+vdd_step})
vref_source vref_s 0 0.4
rref vref_s vref 100

* CLOCK, RESET AND LINE
vclk clk_s 0 pulse(0 {vdd} {tclk0} 1n 1n 49n 100n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+1n} {vdd} {tgain-0.25u} {vdd} {tgain-0.25u+1n} 0 {tgain+0.25u} 0 {tgain+0.25u+1n} {vdd})
rrst rst_s rst_n 1k
vline line_s 0 pulse(0 {vdd} {tline0} 1n 1n 200n {tline})
rline line_s line 1k

* GAIN
* gain selects 1, 2 or 4 (gain1 gain0 = 00, 01, 10). A deck that changes the mode during its
* run sets gain_first and the time tgain, which must fall while rst_n is low.
.param gain=1 gain_first={gain} tgain=1
vgain0 gain0_s 0 pwl(0 {gain_first == 2 ? vdd : 0} {tgain} {gain_first == 2 ? vdd : 0} {tgain+1n} {gain == 2 ? vdd : 0})
vgain1 gain1_s 0 pwl(0 {gain_first == 4 ? vdd : 0} {tgain} {gain_first == 4 ? vdd : 0} {tgain+1n} {gain == 4 ? vdd : 0})
rgain0 gain0_s gain0 1k
rgain1 gain1_s gain1 1k

* PHOTODIODE
.include benches/photodiode.sp
xpd pd 0 photodiode

* COLUMN AND LOADS
xcol pd out vref clk rst_n line gain0 gain1 valid ready vdd 0 column
cout out 0 1p
cvalid valid 0 10f
cready ready 0 10f

* OPERATING POINT
* The controller starts with shr and shs low, so the top plates of both hold capacitors float at
* the operating point. A noiseless 1 TOhm path to vref moves a held sample by well under 1 uV
* within a line. The node shunt below is not enough on its own: it leaves hr and hs where the
* switch leakage puts them, and the operating point then failed at ss, 1.08 V and 85 C.
rdc_hr xcol.hr vref 1t noisy=0
rdc_hs xcol.hs vref 1t noisy=0

* The summing node x has no DC path at the operating point either, and the 1 TOhm shunt below does
* not set it. About 0.25 nS to ground does (x read 0.32 V through 1 GOhm from vref), which we take
* to be gmin on the internal nodes of its cap_cmim units and junction leakage, and Newton's gmin
* stepping changes exactly that. At ss, 1.08 V, 85 C
* with slow passives, mismatch sample 770003 (seed 77) failed every operating-point method for that
* reason, while x pinned by a source solved at once (note doc/notes/column-summing-node-op.md).
* .ic holds x at vref while the transient's operating point is solved, and releases it at t = 0,
* so it adds no path during the run, and none to .noise or .ac. The controller's reset then
* closes az and sets x.
.ic v(xcol.x)=0.4

* The controller's outputs are all low at the operating point, so az is open and the summing node
* floats too. A 1 TOhm shunt on every node gives each island a DC path, and adds under 1 uV to x
* over a search. Without it the operating point failed at tt once the OTA's first stage was doubled.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(pd) v(out) v(vref) v(valid) v(ready) v(rst_n) i(vdd) v(xcol.shs) v(xcol.shr)
+ v(xcol.p0) v(xcol.p1) v(xcol.p2) v(xcol.p3) v(xcol.p4) v(xcol.p5) v(xcol.p6) v(xcol.p7) v(gain0) v(gain1)
