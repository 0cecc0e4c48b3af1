open-loop ota gain, gbw, supply current and output swing

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND BIAS
* The bias block has its own supply, so idd_ua counts one amplifier.
vdd vdd 0 {vdd}
vss vss 0 0
vdd_bias vdd_bias 0 {vdd}
xbias nbias pbias vdd_bias vss bias

* REFERENCE
vref vref_src 0 0.4
rref vref_src vref 1k
cref vref 0 10p

* CONTROLS
vcomp comp_in 0 {vdd}
xcomp comp comp_in vdd vss sg13g2_buf_1
veq eq_in 0 0
xeq eq eq_in vdd vss sg13g2_buf_1

* AMPLIFIER UNDER TEST
* The inverting input sees the source, so phase starts at 180 deg and the margin is the phase at gbw.
* A 10 MOhm path closes the loop at DC only, and vshift places out at 0.55 V, the middle of its range.
* Through 1 GOhm the input pair's gate current (0.16 nA at fast_hot) moved out to 0.39 V, so the
* path is lower and the gain is printed only when out lies within 10 mV of 0.55 V.
xota vref inn out comp eq nbias vdd vss ota
vshift out shifted 0.15
rfb shifted inn 10meg noisy=0
cfb inn vin 1
vin vin 0 dc 0 ac 1
cload out 0 1p

* OPEN-LOOP COPY FOR THE SWING
* own supply, so idd_ua counts one amplifier
vdd_swing vdd_swing 0 {vdd}
xswing vref inn_dc out_dc comp eq nbias vdd_swing vss ota
vinn inn_dc 0 0.4
cload_dc out_dc 0 1p

.control
set noaskquit
op
let idd_ua = -i(vdd)*1e6
let vout_op = v(out)
echo "idd_ua = $&idd_ua"
echo "vout_op_v = $&vout_op"
let out_error = abs(vout_op - 0.55)
set out_ok = 0
if out_error < 0.01
  set out_ok = 1
end

ac dec 40 10 1g
let gain = db(v(out))
meas ac gain_low find gain at=100
meas ac gbw_hz when gain=0
let gbw_mhz = gbw_hz/1e6
let phase = 180/pi*cph(v(out))
meas ac phase_gbw find phase at=gbw_hz
let pm_open_deg = phase_gbw
if $out_ok
  echo "gain_db = $&gain_low"
else
  echo "ota: out rests away from 0.55 V, so no gain is printed"
end
echo "gbw_mhz = $&gbw_mhz"
echo "pm_open_deg = $&pm_open_deg"

* swing: output range where the incremental gain stays within 6 dB of its peak
dc vinn 0.37 0.43 0.02m
let slope = abs(deriv(v(out_dc)))
let peak = maximum(slope)
let inside = slope gt (peak/2)
let vo = v(out_dc)
let lo = 10
let hi = -10
let k = 0
while k < length(vo)
  if inside[k] > 0
    if vo[k] < lo
      let lo = vo[k]
    end
    if vo[k] > hi
      let hi = vo[k]
    end
  end
  let k = k + 1
end
let peak_db = db(peak)
echo "swing_gain_peak_db = $&peak_db"
echo "out_min_v = $&lo"
echo "out_max_v = $&hi"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
