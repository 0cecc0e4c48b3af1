closed-loop offset at mid code with both samples at the reset level, for the column model
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp
* Every node has the 1 TOhm shunt of the whole-column benches, which the model is held to.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias
vref_src vref_src 0 0.4
rref vref_src vref 100

* CONTROLS
* The controller's calibration start: shr for three cycles from 100 ns, shs with az for
* three more, then az opens and xfer closes half a cycle later, at 750 ns. The pixel stays
* in reset and the trim stays at mid-scale.
vlo_in lo_in 0 0
vhi_in hi_in 0 {vdd}
vshr_in shr_in 0 pwl(0 0 100n 0 101n {vdd} 400n {vdd} 401n 0)
vshs_in shs_in 0 pwl(0 0 400n 0 401n {vdd} 700n {vdd} 701n 0)
vaz_in az_in 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vxfer_in xfer_in 0 pwl(0 0 750n 0 751n {vdd})
xdrv_rst rst_b lo_in vdd vss sg13g2_buf_1
xdrv_sel sel hi_in vdd vss sg13g2_buf_1
xdrv_shr shr shr_in vdd vss sg13g2_buf_2
xdrv_shs shs shs_in vdd vss sg13g2_buf_2
xdrv_az az az_in vdd vss sg13g2_buf_2
xdrv_xfer xfer xfer_in vdd vss sg13g2_buf_2
xdrv_lo lo lo_in vdd vss sg13g2_buf_1
xdrv_hi hi hi_in vdd vss sg13g2_buf_1

* PIXEL AND COLUMN
xpd pd vss photodiode
xpix pd col rst_b sel vdd vss pixel
xsink col nbias vss col_sink
cw_col col vss 30f  ; estimated wire load

* SAMPLING AND SUBTRACTION
xsamp col shr shs hr br hs vref vdd vss sampler
xamp hr br hs x x out vref az xfer lo lo hi hi hi nbias vdd vss cds_amp
xtrim x vref lo lo lo lo lo lo lo hi vdd vss trim_array
xread out az lo lo cmp vdd vss reader
cload out vss 1p
cw_x x vss 12f    ; route between the drawn cds_amp and trim array
cw_out out vss 20f  ; estimated wire load

* OPERATING POINT
* hr and hs float until their first sample, so each has a noiseless 1 TOhm path to vref.
rdc_hr hr vref 1t noisy=0
rdc_hs hs vref 1t noisy=0

.control
set noaskquit
set numdgt=10
save v(col) v(out) v(vref) v(hr) v(hs)
tran 0.5n 1250n
meas tran offset_col find v(col) at=695n
meas tran out_early find v(out) at=1150n
meas tran out_late find v(out) at=1250n
meas tran ref_late find v(vref) at=1250n
let offset = out_late - ref_late
let drift = out_late - out_early
echo "offset_col_v = $&offset_col"
echo "offset_v = $&offset"
echo "offset_drift_v = $&drift"
shell sh @ROOT@/benches/lib/cpu_time.sh
.endc
.end
