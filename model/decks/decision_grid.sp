compare-mode decisions of the stage at eight sample differences
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
.include @ROOT@/model/decks/stage.inc
* Every node has the 1 TOhm shunt of the whole-column benches, which the model is held to.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias

* CONTROLS
* The first two bits of the search: az opens and eq closes at 200 ns, and xfer and cal
* close half a cycle later. The second bit's eq cycle runs from 700 to 800 ns, and the
* controller samples cmp 350 ns after it.
vaz_in az_in 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vxfer_in xfer_in 0 pwl(0 0 250n 0 251n {vdd})
veq_in eq_in 0 pwl(0 0 200n 0 201n {vdd} 300n {vdd} 301n 0 700n 0 701n {vdd} 800n {vdd} 801n 0)
vlo_in lo_in 0 0
vhi_in hi_in 0 {vdd}
xbaz az az_in vdd vss sg13g2_buf_2
xbxfer xfer xfer_in vdd vss sg13g2_buf_2
xbcal cal xfer_in vdd vss sg13g2_buf_1
xbeq eq eq_in vdd vss sg13g2_buf_1
xblo lo lo_in vdd vss sg13g2_buf_1
xbhi hi hi_in vdd vss sg13g2_buf_1

* COPIES
* Each signal sample lies below its reset sample by the difference that the extraction
* script chose from the stage's closed-loop error.
xgrid0 az xfer cal eq lo hi nbias vdd vss stage
xgrid1 az xfer cal eq lo hi nbias vdd vss stage
xgrid2 az xfer cal eq lo hi nbias vdd vss stage
xgrid3 az xfer cal eq lo hi nbias vdd vss stage
xgrid4 az xfer cal eq lo hi nbias vdd vss stage
xgrid5 az xfer cal eq lo hi nbias vdd vss stage
xgrid6 az xfer cal eq lo hi nbias vdd vss stage
xgrid7 az xfer cal eq lo hi nbias vdd vss stage
.ic v(xgrid0.hr)=0.7 v(xgrid0.hs)={0.7-@DELTA0@}
.ic v(xgrid1.hr)=0.7 v(xgrid1.hs)={0.7-@DELTA1@}
.ic v(xgrid2.hr)=0.7 v(xgrid2.hs)={0.7-@DELTA2@}
.ic v(xgrid3.hr)=0.7 v(xgrid3.hs)={0.7-@DELTA3@}
.ic v(xgrid4.hr)=0.7 v(xgrid4.hs)={0.7-@DELTA4@}
.ic v(xgrid5.hr)=0.7 v(xgrid5.hs)={0.7-@DELTA5@}
.ic v(xgrid6.hr)=0.7 v(xgrid6.hs)={0.7-@DELTA6@}
.ic v(xgrid7.hr)=0.7 v(xgrid7.hs)={0.7-@DELTA7@}

.control
set noaskquit
set numdgt=10
save v(xgrid0.cmp) v(xgrid1.cmp) v(xgrid2.cmp) v(xgrid3.cmp) v(xgrid4.cmp) v(xgrid5.cmp) v(xgrid6.cmp) v(xgrid7.cmp) v(vdd)
tran 0.5n 1150n
meas tran cmp0 find v(xgrid0.cmp) at=1150n
meas tran cmp1 find v(xgrid1.cmp) at=1150n
meas tran cmp2 find v(xgrid2.cmp) at=1150n
meas tran cmp3 find v(xgrid3.cmp) at=1150n
meas tran cmp4 find v(xgrid4.cmp) at=1150n
meas tran cmp5 find v(xgrid5.cmp) at=1150n
meas tran cmp6 find v(xgrid6.cmp) at=1150n
meas tran cmp7 find v(xgrid7.cmp) at=1150n
let level0 = cmp0/v(vdd)[0]
let level1 = cmp1/v(vdd)[0]
let level2 = cmp2/v(vdd)[0]
let level3 = cmp3/v(vdd)[0]
let level4 = cmp4/v(vdd)[0]
let level5 = cmp5/v(vdd)[0]
let level6 = cmp6/v(vdd)[0]
let level7 = cmp7/v(vdd)[0]
echo "grid_cmp 0 $&level0"
echo "grid_cmp 1 $&level1"
echo "grid_cmp 2 $&level2"
echo "grid_cmp 3 $&level3"
echo "grid_cmp 4 $&level4"
echo "grid_cmp 5 $&level5"
echo "grid_cmp 6 $&level6"
echo "grid_cmp 7 $&level7"
shell sh @ROOT@/benches/lib/cpu_time.sh
.endc
.end
