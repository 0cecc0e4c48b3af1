summing-node drift in compare mode with out at a rail

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* ONE COPY WITH ITS LOADS
* Both hold capacitors start at the same column level, as with the pixel held in reset.
* The bench step reaches x through cstep (100 fF), and step_mv is the move it makes at x.
.subckt stage az xfer cal eq cfu_in p7 lo nbias vdd vss step
vref_src vref_src 0 0.4
rref vref_src vref 1k
cref vref vss 10p
xamp hr br hs x x out vref az xfer cal eq cfu cfu cfu nbias vdd vss cds_amp
* one driver a copy, as each CF unit line has its own in the column
xbcfu cfu cfu_in vdd vss sg13g2_buf_1
xcr hr br cap_cmim w=31.5u l=31.5u
xcs hs vref cap_cmim w=31.5u l=31.5u
xtrim x vref lo lo lo lo lo lo lo p7 vdd vss trim_array
cload out vss 1p
cstep step x 100f
cw_x x vss 12f    ; route between the drawn cds_amp and trim array
xreader out az cal lo cmp vdd vss reader
ccmp cmp vss 5f    ; estimated wire load
.ends stage

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias

* CONTROLS
* az until 300 ns, compare mode from 350 ns
vaz az_in 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vxfer xfer_in 0 pwl(0 0 350n 0 351n {vdd})
vcal cal_in 0 pwl(0 0 350n 0 351n {vdd})
* The CF units leave out with cal in compare mode, as the controller moves them.
vcfu cfu_in 0 pwl(0 {vdd} 350n {vdd} 351n 0)
veq eq_in 0 0
vp7 p7_in 0 {vdd}
vlo lo_in 0 0
xbaz az az_in vdd vss sg13g2_buf_1
xbxfer xfer xfer_in vdd vss sg13g2_buf_1
xbcal cal cal_in vdd vss sg13g2_buf_1
xbeq eq eq_in vdd vss sg13g2_buf_1
xbp7 p7 p7_in vdd vss sg13g2_buf_1
xblo lo lo_in vdd vss sg13g2_buf_1

* STEPS
* 20 mV at x either way puts out at the lower rail (xup) or the upper one (xdown).
vup step_up 0 pwl(0 0 400n 0 410n 0.8)
vdown step_down 0 pwl(0 0 400n 0 410n -0.8)
rup step_up_s step_up 1k
rdown step_down_s step_down 1k
xup az xfer cal eq cfu_in p7 lo nbias vdd vss step_up_s stage
xdown az xfer cal eq cfu_in p7 lo nbias vdd vss step_down_s stage

.ic v(xup.hs)=0.8 v(xup.hr)=0.8 v(xdown.hs)=0.8 v(xdown.hr)=0.8

.control
set noaskquit
save v(xup.x) v(xdown.x) v(xup.out) v(xdown.out)
tran 1n 5000n
meas tran x_up_start find v(xup.x) at=1000n
meas tran x_up_end find v(xup.x) at=5000n
meas tran x_dn_start find v(xdown.x) at=1000n
meas tran x_dn_end find v(xdown.x) at=5000n
meas tran out_up find v(xup.out) at=5000n
meas tran out_down find v(xdown.out) at=5000n
let drift_up_mv = abs(x_up_end - x_up_start)*1000
let drift_down_mv = abs(x_dn_end - x_dn_start)*1000
let x_drift_mv = max(drift_up_mv, drift_down_mv)
* referred to the pixel node: noise gain 3.45 over follower gain 0.85
let x_drift_pix_mv = x_drift_mv*3.45/0.85
echo "out_low_rail_v = $&out_up"
echo "out_high_rail_v = $&out_down"
echo "drift_up_mv = $&drift_up_mv"
echo "drift_down_mv = $&drift_down_mv"
echo "x_drift_mv = $&x_drift_mv"
echo "x_drift_pix_mv = $&x_drift_pix_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
