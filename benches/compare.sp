compare-mode threshold and decision time after an opposite full-scale decision

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* ONE COPY WITH ITS LOADS
* Both hold capacitors start at the same column level, as with the pixel held in reset.
* The bench step reaches x through cstep (100 fF).
.subckt stage az xfer cal eq p0 p7 lo nbias vdd vss step x
vref_src vref_src 0 0.4
rref vref_src vref 1k
cref vref vss 10p
xamp hr br hs x x out vref az xfer cal eq nbias vdd vss cds_amp
xcr1 hr br cap_cmim w=15.76u l=15.76u
xcr2 hr br cap_cmim w=15.76u l=15.76u
xcr3 hr br cap_cmim w=15.76u l=15.76u
xcr4 hr br cap_cmim w=15.76u l=15.76u
xcs1 hs vref cap_cmim w=15.76u l=15.76u
xcs2 hs vref cap_cmim w=15.76u l=15.76u
xcs3 hs vref cap_cmim w=15.76u l=15.76u
xcs4 hs vref cap_cmim w=15.76u l=15.76u
xtrim x vref p0 lo lo lo lo lo lo p7 vdd vss trim_array
cload out vss 1p
cw_x x vss 15f      ; estimated wire load
cw_out out vss 20f  ; estimated wire load
cstep step x 100f
xreader cmp out cal vdd vss sg13g2_nand2_1
ccmp cmp vss 5f     ; estimated wire load
.ends stage

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 1u
xbias nbias nbias vss vss sg13_lv_nmos w=1u l=2u

* CONTROLS
* az until 300 ns, compare mode from 350 ns, eq for the cycle from 1000 to 1100 ns,
* trim bit 0 raised at 1500 ns to calibrate one step at x
vaz az_in 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vxfer xfer_in 0 pwl(0 0 350n 0 351n {vdd})
vcal cal_in 0 pwl(0 0 350n 0 351n {vdd})
veq eq_in 0 pwl(0 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0)
vp0 p0_in 0 pwl(0 0 1500n 0 1501n {vdd})
vp7 p7_in 0 {vdd}
vlo lo_in 0 0
vhi hi_in 0 {vdd}
vhalf half 0 {vdd/2}
xbaz az az_in vdd vss sg13g2_buf_1
xbxfer xfer xfer_in vdd vss sg13g2_buf_1
xbcal cal cal_in vdd vss sg13g2_buf_1
xbeq eq eq_in vdd vss sg13g2_buf_1
xbp0 p0 p0_in vdd vss sg13g2_buf_1
xbp7 p7 p7_in vdd vss sg13g2_buf_1
xblo lo lo_in vdd vss sg13g2_buf_1
xbhi hi hi_in vdd vss sg13g2_buf_1

* STEPS
* About 15 mV at x one way from 400 ns, then to the level set by up_final or down_final
* from 1000 ns. The first run leaves both at zero and calibrates the coupling.
.param up_final=0 down_final=0
vup step_up 0 pwl(0 0 400n 0 410n -0.8 1000n -0.8 1010n {up_final})
vdown step_down 0 pwl(0 0 400n 0 410n 0.8 1000n 0.8 1010n {down_final})
rup step_up_s step_up 1k
rdown step_down_s step_down 1k
xup az xfer cal eq p0 p7 lo nbias vdd vss step_up_s x_up stage
xdown az xfer cal eq p0 p7 lo nbias vdd vss step_down_s x_down stage

* THRESHOLD COPY
* Held in compare mode with x driven, for the static threshold of the OTA and reader.
vforce x_force 0 0.4
xforce lo hi hi lo lo p7 lo nbias vdd vss 0 x_force stage

.ic v(xup.hs)=0.8 v(xup.hr)=0.8 v(xdown.hs)=0.8 v(xdown.hr)=0.8

.control
set noaskquit

* STATIC THRESHOLD
dc vforce 0.36 0.44 0.5m
let th_coarse = -1
meas dc th_coarse when v(xforce.cmp)=v(half) rise=1
if th_coarse < 0
  echo "compare: no threshold in the coarse sweep"
  quit
end
let lo_end = th_coarse - 0.5m
let hi_end = th_coarse + 0.5m
dc vforce $&lo_end $&hi_end 5u
let threshold = -1
meas dc threshold when v(xforce.cmp)=v(half) rise=1
if threshold < 0
  echo "compare: no threshold in the fine sweep"
  quit
end
set threshold_v = "$&threshold"

* COUPLING AND TRIM STEP
save v(half) v(x_up) v(x_down) v(xup.cmp) v(xdown.cmp)
tran 0.2n 1600n
let threshold = $threshold_v
let x_balance = -1
let x_up_rest = -1
let x_up_full = -1
let x_up_trim = -1
meas tran x_balance find v(x_up) at=290n
meas tran x_up_rest find v(x_up) at=390n
meas tran x_up_full find v(x_up) at=990n
meas tran x_dn_rest find v(x_down) at=390n
meas tran x_dn_full find v(x_down) at=990n
meas tran x_up_eq find v(x_up) at=1099n
meas tran x_dn_eq find v(x_down) at=1099n
meas tran x_up_pre find v(x_up) at=1490n
meas tran x_up_trim find v(x_up) at=1590n
let coupling_up = (x_up_full - x_up_rest)/(-0.8)
let coupling_dn = (x_dn_full - x_dn_rest)/0.8
let trim_step = abs(x_up_trim - x_up_pre)
let threshold_offset_mv = (threshold - x_balance)*1000
let trim_step_mv = trim_step*1000
echo "x_balance_v = $&x_balance"
echo "threshold_v = $&threshold"
echo "threshold_offset_mv = $&threshold_offset_mv"
echo "trim_step_x_mv = $&trim_step_mv"

* HALF A STEP EACH SIDE OF THE THRESHOLD
* Placed from x at the end of the eq cycle in the first run, because eq and the swing of
* out move x by a few tenths of a millivolt against its level before the step.
let up_level = (threshold + trim_step/2 - x_up_eq)/coupling_up
let down_level = (threshold - trim_step/2 - x_dn_eq)/coupling_dn
alterparam up_final = $&up_level
alterparam down_final = $&down_level
reset
tran 0.2n 1500n
let threshold = $threshold_v
meas tran x_up_set find v(x_up) at=1099n
meas tran x_dn_set find v(x_down) at=1099n
let up_margin_mv = (x_up_set - threshold)*1000
let down_margin_mv = (x_dn_set - threshold)*1000
echo "up_margin_mv = $&up_margin_mv"
echo "down_margin_mv = $&down_margin_mv"

* DECISION TIME
* x above the threshold reads as out low and cmp high, below it as cmp low. The time is
* that of the last crossing after eq falls, zero when cmp is already right by then.
let cmp_up = v(xup.cmp) - v(half)
let cmp_down = v(xdown.cmp) - v(half)
let t_up = 1100n
let t_down = 1100n
let k = 1
while k < length(time)
  if time[k] > 1100n
    if cmp_up[k]*cmp_up[k-1] < 0
      let t_up = time[k]
    end
    if cmp_down[k]*cmp_down[k-1] < 0
      let t_down = time[k]
    end
  end
  let k = k + 1
end
let last = length(time) - 1
let up_ok = cmp_up[last] gt 0
let down_ok = cmp_down[last] lt 0
let t_up_ns = (t_up - 1100n)*1e9
let t_down_ns = (t_down - 1100n)*1e9
if up_ok > 0
  echo "t_up_ns = $&t_up_ns"
else
  echo "compare: upward half step gave no valid cmp by 1500 ns"
end
if down_ok > 0
  echo "t_down_ns = $&t_down_ns"
else
  echo "compare: downward half step gave no valid cmp by 1500 ns"
end
if up_ok*down_ok > 0
  let t_valid_ns = t_up_ns
  if t_down_ns > t_up_ns
    let t_valid_ns = t_down_ns
  end
  echo "t_valid_ns = $&t_valid_ns"
end
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
