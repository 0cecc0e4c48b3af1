compare-mode decision point and decision time after an opposite full-scale decision

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* Both transients cap the step at 1 ns. In the CI run on d9d639e the model's copy of this deck
* at 1 ns read the same decision offset as this deck at 0.2 ns at all three corners, and a
* decision time at most 1.0 ns apart (81.4 against 82.5 ns at slow_cold), in a third of the time.

* ONE COPY WITH ITS LOADS
* Both hold capacitors start at the same column level, as with the pixel held in reset.
* The bench step reaches x through cstep (100 fF).
.subckt stage az_in xfer_in cal_in eq_in cfu_in p0 p7 lo nbias vdd vss step x
* Each copy drives its own controls, with the column's drivers. Drawn, the amplifier's control
* lines carry tens of fF each, and with one driver for all eight copies the slow xfer edge moved
* the line copy's zero by about 7 codes at fast_hot, which the column did not show.
xbaz az az_in vdd vss sg13g2_buf_2
xbxfer xfer xfer_in vdd vss sg13g2_buf_2
xbcal cal cal_in vdd vss sg13g2_buf_1
xbeq eq eq_in vdd vss sg13g2_buf_1
vref_src vref_src 0 0.4
* vref through the column bench's source impedance. Through 1 kOhm the plates' charge at the
* entry to compare mode held vref 4 mV low when x_up_rest is read at fast_hot.
rref vref_src vref 100
cref vref vss 10p
xamp hr br hs x x out vref az xfer cal eq cfu cfu cfu nbias vdd vss cds_amp
* one driver a copy, as each CF unit line has its own in the column
xbcfu cfu cfu_in vdd vss sg13g2_buf_1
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
cw_x x vss 12f    ; route between the drawn cds_amp and trim array
cw_out out vss 20f  ; estimated wire load
cstep step x 100f
xreader out az cal lo cmp vdd vss reader
ccmp cmp vss 5f     ; estimated wire load
.ends stage

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias

* CONTROLS
* az until 300 ns, compare mode from 350 ns, eq for the cycle from 1000 to 1100 ns,
* trim bit 0 raised at 1500 ns to calibrate one step at x
vaz az_in 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vxfer xfer_in 0 pwl(0 0 350n 0 351n {vdd})
vcal cal_in 0 pwl(0 0 350n 0 351n {vdd})
* The CF units leave out with cal in compare mode, as the controller moves them.
vcfu cfu_in 0 pwl(0 {vdd} 350n {vdd} 351n 0)
veq eq_in 0 pwl(0 0 1000n 0 1001n {vdd} 1100n {vdd} 1101n 0)
vp0 p0_in 0 pwl(0 0 1500n 0 1501n {vdd})
vp7 p7_in 0 {vdd}
vlo lo_in 0 0
vhi hi_in 0 {vdd}
vhalf half 0 {vdd/2}
xbaz az az_in vdd vss sg13g2_buf_1
xbcal cal cal_in vdd vss sg13g2_buf_1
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
xup az_in xfer_in cal_in eq_in cfu_in p0 p7 lo nbias vdd vss step_up_s x_up stage
xdown az_in xfer_in cal_in eq_in cfu_in p0 p7 lo nbias vdd vss step_down_s x_down stage

* LINE COPY
* The same stage in a line with no signal, for the code of the closed loop's zero. Its
* trim bit 0 rises at 1500 ns with the others, for one step at out.
xline az_in xfer_in lo_in lo_in hi_in p0 p7 lo nbias vdd vss 0 x_line stage

* DECISION POINT COPIES
* Five copies take the eq cycle from a quiet start, with charge added at x in quarters of
* a trim step around the code where the search should change its decision. The decision
* point is interpolated between the two neighbours that read differently 350 ns after eq
* falls, when the controller samples cmp.
.param grid0=0 grid1=0 grid2=0 grid3=0 grid4=0
vgrid0 grid0 0 pwl(0 0 1000n 0 1010n {grid0})
vgrid1 grid1 0 pwl(0 0 1000n 0 1010n {grid1})
vgrid2 grid2 0 pwl(0 0 1000n 0 1010n {grid2})
vgrid3 grid3 0 pwl(0 0 1000n 0 1010n {grid3})
vgrid4 grid4 0 pwl(0 0 1000n 0 1010n {grid4})
xgrid0 az_in xfer_in cal_in eq_in cfu_in lo p7 lo nbias vdd vss grid0 x_grid0 stage
xgrid1 az_in xfer_in cal_in eq_in cfu_in lo p7 lo nbias vdd vss grid1 x_grid1 stage
xgrid2 az_in xfer_in cal_in eq_in cfu_in lo p7 lo nbias vdd vss grid2 x_grid2 stage
xgrid3 az_in xfer_in cal_in eq_in cfu_in lo p7 lo nbias vdd vss grid3 x_grid3 stage
xgrid4 az_in xfer_in cal_in eq_in cfu_in lo p7 lo nbias vdd vss grid4 x_grid4 stage

* READER ALONE
* Zeroed at 0.4 V, then out ramps 40 mV across that level in each direction, for the
* reader's own error at out.
vreader_up out_up 0 pwl(0 0.4 300n 0.4 400n 0.38 1400n 0.42)
vreader_down out_down 0 pwl(0 0.4 300n 0.4 400n 0.42 1400n 0.38)
xreader_up out_up az cal lo cmp_up vdd vss reader
xreader_down out_down az cal lo cmp_down vdd vss reader

.ic v(xup.hs)=0.8 v(xup.hr)=0.8 v(xdown.hs)=0.8 v(xdown.hr)=0.8
.ic v(xline.hs)=0.8 v(xline.hr)=0.8
.ic v(xgrid0.hs)=0.8 v(xgrid0.hr)=0.8
.ic v(xgrid1.hs)=0.8 v(xgrid1.hr)=0.8
.ic v(xgrid2.hs)=0.8 v(xgrid2.hr)=0.8
.ic v(xgrid3.hs)=0.8 v(xgrid3.hr)=0.8
.ic v(xgrid4.hs)=0.8 v(xgrid4.hr)=0.8

.control
set noaskquit

* COUPLING, TRIM STEP, LINE ZERO AND READER ERROR
save v(half) v(x_up) v(x_down) v(xup.cmp) v(xdown.cmp) v(cmp_up) v(cmp_down) v(xline.out)
+ v(xgrid0.cmp) v(xgrid1.cmp) v(xgrid2.cmp) v(xgrid3.cmp) v(xgrid4.cmp)
tran 1n 1600n
let x_balance = -1
let x_up_rest = -1
let x_up_full = -1
let x_up_trim = -1
let line_pre = -1
let line_trim = -1
meas tran x_balance find v(x_up) at=290n
meas tran x_up_rest find v(x_up) at=390n
meas tran x_up_full find v(x_up) at=990n
meas tran x_dn_rest find v(x_down) at=390n
meas tran x_dn_full find v(x_down) at=990n
meas tran x_up_pre find v(x_up) at=1490n
meas tran x_up_trim find v(x_up) at=1590n
meas tran line_pre find v(xline.out) at=1490n
meas tran line_trim find v(xline.out) at=1590n
let t_reader_up = -1
let t_reader_down = -1
meas tran t_reader_up when v(cmp_up)=v(half) fall=1 from=400n
meas tran t_reader_down when v(cmp_down)=v(half) rise=1 from=400n
if t_reader_up < 0
  echo "compare: the reader did not switch on the rising ramp"
  quit
end
if t_reader_down < 0
  echo "compare: the reader did not switch on the falling ramp"
  quit
end
* ramps of 40 mV/us that cross 0.4 V at 900 ns
let reader_up_mv = (t_reader_up - 900n)*4e7
let reader_down_mv = (900n - t_reader_down)*4e7
let coupling_up = (x_up_full - x_up_rest)/(-0.8)
let coupling_dn = (x_dn_full - x_dn_rest)/0.8
let trim_step = abs(x_up_trim - x_up_pre)
let trim_step_mv = trim_step*1000
let step_out = line_trim - line_pre
if step_out < 0.1m
  echo "compare: trim bit 0 did not raise the line output"
  quit
end
* code, counted from mid-scale, at which the line reads its reference
let line_zero = -(line_pre - 0.4)/step_out
let step_out_mv = step_out*1000
echo "x_balance_v = $&x_balance"
echo "reader_up_mv = $&reader_up_mv"
echo "reader_down_mv = $&reader_down_mv"
echo "trim_step_x_mv = $&trim_step_mv"
echo "trim_step_out_mv = $&step_out_mv"
echo "line_zero_codes = $&line_zero"

* PLACEMENT
* Charge at x is counted in codes: a code lowers x by one trim step, a bench step of V
* raises it by coupling*V. With the half-step offset of compare mode the search should
* change its decision half a code above the line's zero. The decision copies sit half a
* code each side of that point, the grid copies from half a code below to half above.
let centre = line_zero + 0.5
let up_level = (centre - 0.5)*trim_step/coupling_up*(-1)
let down_level = (centre + 0.5)*trim_step/coupling_dn*(-1)
set centre_v = "$&centre"
alterparam up_final = $&up_level
alterparam down_final = $&down_level
let grid_level = (centre + -0.5)*trim_step/coupling_up*(-1)
alterparam grid0 = $&grid_level
let grid_level = (centre + -0.25)*trim_step/coupling_up*(-1)
alterparam grid1 = $&grid_level
let grid_level = (centre + 0.0)*trim_step/coupling_up*(-1)
alterparam grid2 = $&grid_level
let grid_level = (centre + 0.25)*trim_step/coupling_up*(-1)
alterparam grid3 = $&grid_level
let grid_level = (centre + 0.5)*trim_step/coupling_up*(-1)
alterparam grid4 = $&grid_level
reset
tran 1n 1500n
let centre = $centre_v

* DECISION POINT
* cmp high keeps a bit. Along the grid the code rises and x falls, so cmp changes once,
* from high to low; the point between those two copies, against the centre, is the figure.
let decision_found = 0
let previous_high = 1
meas tran grid_cmp find v(xgrid0.cmp) at=1450n
let grid_high = grid_cmp gt v(half)[0]
if grid_high < previous_high
  let decision_offset_steps = -0.625
  let decision_found = decision_found + 1
end
if grid_high > previous_high
  let decision_found = decision_found + 10
end
let previous_high = grid_high
meas tran grid_cmp find v(xgrid1.cmp) at=1450n
let grid_high = grid_cmp gt v(half)[0]
if grid_high < previous_high
  let decision_offset_steps = -0.375
  let decision_found = decision_found + 1
end
if grid_high > previous_high
  let decision_found = decision_found + 10
end
let previous_high = grid_high
meas tran grid_cmp find v(xgrid2.cmp) at=1450n
let grid_high = grid_cmp gt v(half)[0]
if grid_high < previous_high
  let decision_offset_steps = -0.125
  let decision_found = decision_found + 1
end
if grid_high > previous_high
  let decision_found = decision_found + 10
end
let previous_high = grid_high
meas tran grid_cmp find v(xgrid3.cmp) at=1450n
let grid_high = grid_cmp gt v(half)[0]
if grid_high < previous_high
  let decision_offset_steps = 0.125
  let decision_found = decision_found + 1
end
if grid_high > previous_high
  let decision_found = decision_found + 10
end
let previous_high = grid_high
meas tran grid_cmp find v(xgrid4.cmp) at=1450n
let grid_high = grid_cmp gt v(half)[0]
if grid_high < previous_high
  let decision_offset_steps = 0.375
  let decision_found = decision_found + 1
end
if grid_high > previous_high
  let decision_found = decision_found + 10
end
let previous_high = grid_high
* exactly one change along the grid, inside it, or no figure
if decision_found eq 1
  if decision_offset_steps > -0.5
    echo "decision_offset_steps = $&decision_offset_steps"
  else
    echo "compare: the grid read low from its first copy on"
  end
else
  echo "compare: the grid gave no single decision point within half a step"
end

* DECISION TIME
* The up copy should read high (keep) and the down copy low. The time is that of the last
* crossing after eq falls and before cmp is sampled, zero when cmp is already right.
let cmp_up = v(xup.cmp) - v(half)
let cmp_down = v(xdown.cmp) - v(half)
let t_up = 1100n
let t_down = 1100n
let k = 1
while k < length(time)
  if time[k] > 1100n
    if time[k] < 1450n
      if cmp_up[k]*cmp_up[k-1] < 0
        let t_up = time[k]
      end
      if cmp_down[k]*cmp_down[k-1] < 0
        let t_down = time[k]
      end
    end
  end
  let k = k + 1
end
meas tran cmp_up_end find cmp_up at=1450n
meas tran cmp_down_end find cmp_down at=1450n
let up_ok = cmp_up_end gt 0
let down_ok = cmp_down_end lt 0
let t_up_ns = (t_up - 1100n)*1e9
let t_down_ns = (t_down - 1100n)*1e9
if up_ok > 0
  echo "t_up_ns = $&t_up_ns"
else
  echo "compare: the upward half step gave no valid cmp by 1450 ns"
end
if down_ok > 0
  echo "t_down_ns = $&t_down_ns"
else
  echo "compare: the downward half step gave no valid cmp by 1450 ns"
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
