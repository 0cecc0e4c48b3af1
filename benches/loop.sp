loop gain of the cds amplifier in its az and transfer configurations

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi_in 0 {vdd}
vlo lo_in 0 0

* AZ COPY
* Own bias, reference and drivers, so the two copies share no node but the supply.
xbias_az nbias_az pbias_az vdd vss bias
vref_src_az vref_src_az 0 0.4
rref_az vref_src_az vref_az 1k
cref_az vref_az 0 10p
xbhi_az hi_az hi_in vdd vss sg13g2_buf_1
xblo_az lo_az lo_in vdd vss sg13g2_buf_1
xbaz_az az_az hi_in vdd vss sg13g2_buf_1
xbxfer_az xfer_az lo_in vdd vss sg13g2_buf_1

xamp_az hr_az br_az hs_az x_az xa_az out_az vref_az az_az xfer_az lo_az lo_az hi_az hi_az hi_az nbias_az vdd vss cds_amp
xtrim_az x_az vref_az lo_az lo_az lo_az lo_az lo_az lo_az lo_az hi_az vdd vss trim_array
xread_az out_az az_az lo_az lo_az cmp_az vdd vss reader
cload_az out_az 0 1p
cw_x_az x_az 0 12f    ; route between the drawn cds_amp and trim array
cw_out_az out_az 0 20f    ; estimated wire load
* Both hold capacitors track the column through 1 kOhm, standing in for the bootstrapped switches.
vcol_az col_az 0 0.8
rhs_az col_az hs_az 1k
rhr_az col_az hr_az 1k
xcr1_az hr_az br_az cap_cmim w=15.76u l=15.76u
xcr2_az hr_az br_az cap_cmim w=15.76u l=15.76u
xcr3_az hr_az br_az cap_cmim w=15.76u l=15.76u
xcr4_az hr_az br_az cap_cmim w=15.76u l=15.76u
xcs1_az hs_az vref_az cap_cmim w=15.76u l=15.76u
xcs2_az hs_az vref_az cap_cmim w=15.76u l=15.76u
xcs3_az hs_az vref_az cap_cmim w=15.76u l=15.76u
xcs4_az hs_az vref_az cap_cmim w=15.76u l=15.76u

vinj_az xa_az x_az dc 0 ac 0
iinj_az 0 x_az dc 0 ac 0

* XFER COPY
* Own bias, reference and drivers, so the two copies share no node but the supply.
xbias_xfer nbias_xfer pbias_xfer vdd vss bias
vref_src_xfer vref_src_xfer 0 0.4
rref_xfer vref_src_xfer vref_xfer 1k
cref_xfer vref_xfer 0 10p
xbhi_xfer hi_xfer hi_in vdd vss sg13g2_buf_1
xblo_xfer lo_xfer lo_in vdd vss sg13g2_buf_1
xbaz_xfer az_xfer lo_in vdd vss sg13g2_buf_1
xbxfer_xfer xfer_xfer hi_in vdd vss sg13g2_buf_1

xamp_xfer hr_xfer br_xfer hs_xfer x_xfer xa_xfer out_xfer vref_xfer az_xfer xfer_xfer lo_xfer lo_xfer hi_xfer hi_xfer hi_xfer nbias_xfer vdd vss cds_amp
xtrim_xfer x_xfer vref_xfer lo_xfer lo_xfer lo_xfer lo_xfer lo_xfer lo_xfer lo_xfer hi_xfer vdd vss trim_array
xread_xfer out_xfer az_xfer lo_xfer lo_xfer cmp_xfer vdd vss reader
cload_xfer out_xfer 0 1p
cw_x_xfer x_xfer 0 12f    ; route between the drawn cds_amp and trim array
cw_out_xfer out_xfer 0 20f    ; estimated wire load
xcr1_xfer hr_xfer br_xfer cap_cmim w=15.76u l=15.76u
xcr2_xfer hr_xfer br_xfer cap_cmim w=15.76u l=15.76u
xcr3_xfer hr_xfer br_xfer cap_cmim w=15.76u l=15.76u
xcr4_xfer hr_xfer br_xfer cap_cmim w=15.76u l=15.76u
xcs1_xfer hs_xfer vref_xfer cap_cmim w=15.76u l=15.76u
xcs2_xfer hs_xfer vref_xfer cap_cmim w=15.76u l=15.76u
xcs3_xfer hs_xfer vref_xfer cap_cmim w=15.76u l=15.76u
xcs4_xfer hs_xfer vref_xfer cap_cmim w=15.76u l=15.76u

vinj_xfer xa_xfer x_xfer dc 0 ac 0
iinj_xfer 0 x_xfer dc 0 ac 0

* x floats in transfer. A 1 GH choke closes the loop at DC only and carries the island
* leakage, which through a large resistor would move the operating point at fast_hot.
* Its resonance with the island lies near 2 Hz. vshift sets out to 0.55 V, mid-range.
lchoke_xfer out_xfer shift_xfer 1g
vshift_xfer x_xfer shift_xfer -0.15

* XFER COPY AT GAIN 2
* Units 2 and 3 leave the loop with their plates on vref and stay on x.
* Own bias, reference and drivers, so the two copies share no node but the supply.
xbias_xfer2 nbias_xfer2 pbias_xfer2 vdd vss bias
vref_src_xfer2 vref_src_xfer2 0 0.4
rref_xfer2 vref_src_xfer2 vref_xfer2 1k
cref_xfer2 vref_xfer2 0 10p
xbhi_xfer2 hi_xfer2 hi_in vdd vss sg13g2_buf_1
xblo_xfer2 lo_xfer2 lo_in vdd vss sg13g2_buf_1
xbaz_xfer2 az_xfer2 lo_in vdd vss sg13g2_buf_1
xbxfer_xfer2 xfer_xfer2 hi_in vdd vss sg13g2_buf_1

xamp_xfer2 hr_xfer2 br_xfer2 hs_xfer2 x_xfer2 xa_xfer2 out_xfer2 vref_xfer2 az_xfer2 xfer_xfer2 lo_xfer2 lo_xfer2 hi_xfer2 lo_xfer2 lo_xfer2 nbias_xfer2 vdd vss cds_amp
xtrim_xfer2 x_xfer2 vref_xfer2 lo_xfer2 lo_xfer2 lo_xfer2 lo_xfer2 lo_xfer2 lo_xfer2 lo_xfer2 hi_xfer2 vdd vss trim_array
xread_xfer2 out_xfer2 az_xfer2 lo_xfer2 lo_xfer2 cmp_xfer2 vdd vss reader
cload_xfer2 out_xfer2 0 1p
cw_x_xfer2 x_xfer2 0 12f    ; route between the drawn cds_amp and trim array
cw_out_xfer2 out_xfer2 0 20f    ; estimated wire load
xcr1_xfer2 hr_xfer2 br_xfer2 cap_cmim w=15.76u l=15.76u
xcr2_xfer2 hr_xfer2 br_xfer2 cap_cmim w=15.76u l=15.76u
xcr3_xfer2 hr_xfer2 br_xfer2 cap_cmim w=15.76u l=15.76u
xcr4_xfer2 hr_xfer2 br_xfer2 cap_cmim w=15.76u l=15.76u
xcs1_xfer2 hs_xfer2 vref_xfer2 cap_cmim w=15.76u l=15.76u
xcs2_xfer2 hs_xfer2 vref_xfer2 cap_cmim w=15.76u l=15.76u
xcs3_xfer2 hs_xfer2 vref_xfer2 cap_cmim w=15.76u l=15.76u
xcs4_xfer2 hs_xfer2 vref_xfer2 cap_cmim w=15.76u l=15.76u

vinj_xfer2 xa_xfer2 x_xfer2 dc 0 ac 0
iinj_xfer2 0 x_xfer2 dc 0 ac 0

* x floats in transfer. A 1 GH choke closes the loop at DC only and carries the island
* leakage, which through a large resistor would move the operating point at fast_hot.
* Its resonance with the island lies near 2 Hz. vshift sets out to 0.55 V, mid-range.
lchoke_xfer2 out_xfer2 shift_xfer2 1g
vshift_xfer2 x_xfer2 shift_xfer2 -0.15

* XFER COPY AT GAIN 4
* Own bias, reference and drivers, so the two copies share no node but the supply.
xbias_xfer4 nbias_xfer4 pbias_xfer4 vdd vss bias
vref_src_xfer4 vref_src_xfer4 0 0.4
rref_xfer4 vref_src_xfer4 vref_xfer4 1k
cref_xfer4 vref_xfer4 0 10p
xbhi_xfer4 hi_xfer4 hi_in vdd vss sg13g2_buf_1
xblo_xfer4 lo_xfer4 lo_in vdd vss sg13g2_buf_1
xbaz_xfer4 az_xfer4 lo_in vdd vss sg13g2_buf_1
xbxfer_xfer4 xfer_xfer4 hi_in vdd vss sg13g2_buf_1

xamp_xfer4 hr_xfer4 br_xfer4 hs_xfer4 x_xfer4 xa_xfer4 out_xfer4 vref_xfer4 az_xfer4 xfer_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 nbias_xfer4 vdd vss cds_amp
xtrim_xfer4 x_xfer4 vref_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 lo_xfer4 hi_xfer4 vdd vss trim_array
xread_xfer4 out_xfer4 az_xfer4 lo_xfer4 lo_xfer4 cmp_xfer4 vdd vss reader
cload_xfer4 out_xfer4 0 1p
cw_x_xfer4 x_xfer4 0 12f    ; route between the drawn cds_amp and trim array
cw_out_xfer4 out_xfer4 0 20f    ; estimated wire load
xcr1_xfer4 hr_xfer4 br_xfer4 cap_cmim w=15.76u l=15.76u
xcr2_xfer4 hr_xfer4 br_xfer4 cap_cmim w=15.76u l=15.76u
xcr3_xfer4 hr_xfer4 br_xfer4 cap_cmim w=15.76u l=15.76u
xcr4_xfer4 hr_xfer4 br_xfer4 cap_cmim w=15.76u l=15.76u
xcs1_xfer4 hs_xfer4 vref_xfer4 cap_cmim w=15.76u l=15.76u
xcs2_xfer4 hs_xfer4 vref_xfer4 cap_cmim w=15.76u l=15.76u
xcs3_xfer4 hs_xfer4 vref_xfer4 cap_cmim w=15.76u l=15.76u
xcs4_xfer4 hs_xfer4 vref_xfer4 cap_cmim w=15.76u l=15.76u

vinj_xfer4 xa_xfer4 x_xfer4 dc 0 ac 0
iinj_xfer4 0 x_xfer4 dc 0 ac 0

* x floats in transfer. A 1 GH choke closes the loop at DC only and carries the island
* leakage, which through a large resistor would move the operating point at fast_hot.
* Its resonance with the island lies near 2 Hz. vshift sets out to 0.55 V, mid-range.
lchoke_xfer4 out_xfer4 shift_xfer4 1g
vshift_xfer4 x_xfer4 shift_xfer4 -0.15

.control
set noaskquit
op
let az_out_v = v(out_az)
let xfer_out_v = v(out_xfer)
let xfer_x_v = v(x_xfer)
echo "az_out_v = $&az_out_v"
echo "xfer_out_v = $&xfer_out_v"
echo "xfer_x_v = $&xfer_x_v"

* DOUBLE INJECTION
* Every copy is broken at once, first by the series voltage and then by the shunt current.
alter @vinj_az[acmag] = 1
alter @vinj_xfer[acmag] = 1
alter @vinj_xfer2[acmag] = 1
alter @vinj_xfer4[acmag] = 1
ac dec 40 100 1g
alter @vinj_az[acmag] = 0
alter @vinj_xfer[acmag] = 0
alter @vinj_xfer2[acmag] = 0
alter @vinj_xfer4[acmag] = 0
alter @iinj_az[acmag] = 1
alter @iinj_xfer[acmag] = 1
alter @iinj_xfer2[acmag] = 1
alter @iinj_xfer4[acmag] = 1
ac dec 40 100 1g

* LOOP GAIN
* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(x)/v(xa) from ac1, Ti = -(1 + i(vinj))/i(vinj) from ac2.
* A measure that fails keeps its sentinel, and the loop is then left unprinted.
let valid = 1
foreach cfg az xfer xfer2 xfer4
  let tv = -ac1.x_$cfg/ac1.xa_$cfg
  let iv = i(vinj_$cfg)
  let ti = -(1 + iv)/iv
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(tloop)
  let tdeg = 180/pi*cph(tloop)
  let ugf = -1
  let phase = 1000
  let gain = 1000
  let lowphase = 1000
  meas ac ugf when tdb=0 fall=1
  meas ac phase find tdeg at=$&ugf
  meas ac gain find tdb at=1k
  meas ac lowphase find tdeg at=1k
  if ugf < 0
    let valid = 0
  end
  if abs(phase) > 360
    let valid = 0
  end
  if abs(lowphase) > 90
    echo "loop $cfg: positive feedback at 1 kHz"
    let valid = 0
  end
  let pm_$cfg = 180 + phase
  let ugf_$cfg = ugf/1e6
  let gain_$cfg = gain
end

if valid > 0
  let pm_deg = min(min(pm_az, pm_xfer), min(pm_xfer2, pm_xfer4))
  echo "pm_az_deg = $&pm_az"
  echo "pm_xfer_deg = $&pm_xfer"
  echo "pm_xfer2_deg = $&pm_xfer2"
  echo "pm_xfer4_deg = $&pm_xfer4"
  echo "pm_deg = $&pm_deg"
  echo "ugf_az_mhz = $&ugf_az"
  echo "ugf_xfer_mhz = $&ugf_xfer"
  echo "ugf_xfer2_mhz = $&ugf_xfer2"
  echo "ugf_xfer4_mhz = $&ugf_xfer4"
  echo "loop_gain_db = $&gain_xfer"
else
  echo "loop gain: a measure failed, no figures"
end

* CPU TIME
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
