two-pole loops of known gain and phase margin, broken by double injection

* Each loop is two transconductance poles and a unity buffer whose 10 kOhm output
* resistor meets 10 kOhm at the forward side. The divider halves the return, so
* T(0) = gm1 r1 gm2 r2 / 2, and voltage injection alone would read 6 dB high.
.param gm1=1m r1=100k gm2=1m rload=10k
.param r2_az=40k f1_az=1k f2_az=2.5meg
.param r2_xfer=6k f1_xfer=10k f2_xfer=5meg
.param r2_xfer2=6k f1_xfer2=10k f2_xfer2=20meg
.param r2_xfer4=6k f1_xfer4=10k f2_xfer4=40meg

* LOOP AZ
vinj_az xa_az x_az dc 0 ac 0
iinj_az 0 x_az dc 0 ac 0
rf_az xa_az 0 {rload}
g1_az n1_az 0 xa_az 0 {gm1}
r1_az n1_az 0 {r1}
c1_az n1_az 0 {1/(2*3.141592653589793*r1*f1_az)}
g2_az 0 n2_az n1_az 0 {gm2}
r2_az n2_az 0 {r2_az}
c2_az n2_az 0 {1/(2*3.141592653589793*r2_az*f2_az)}
eret_az ret_az 0 n2_az 0 1
rr_az ret_az x_az {rload}

* LOOP XFER
vinj_xfer xa_xfer x_xfer dc 0 ac 0
iinj_xfer 0 x_xfer dc 0 ac 0
rf_xfer xa_xfer 0 {rload}
g1_xfer n1_xfer 0 xa_xfer 0 {gm1}
r1_xfer n1_xfer 0 {r1}
c1_xfer n1_xfer 0 {1/(2*3.141592653589793*r1*f1_xfer)}
g2_xfer 0 n2_xfer n1_xfer 0 {gm2}
r2_xfer n2_xfer 0 {r2_xfer}
c2_xfer n2_xfer 0 {1/(2*3.141592653589793*r2_xfer*f2_xfer)}
eret_xfer ret_xfer 0 n2_xfer 0 1
rr_xfer ret_xfer x_xfer {rload}

vinj_xfer2 xa_xfer2 x_xfer2 dc 0 ac 0
iinj_xfer2 0 x_xfer2 dc 0 ac 0
rf_xfer2 xa_xfer2 0 {rload}
g1_xfer2 n1_xfer2 0 xa_xfer2 0 {gm1}
r1_xfer2 n1_xfer2 0 {r1}
c1_xfer2 n1_xfer2 0 {1/(2*3.141592653589793*r1*f1_xfer2)}
g2_xfer2 0 n2_xfer2 n1_xfer2 0 {gm2}
r2_xfer2 n2_xfer2 0 {r2_xfer2}
c2_xfer2 n2_xfer2 0 {1/(2*3.141592653589793*r2_xfer2*f2_xfer2)}
eret_xfer2 ret_xfer2 0 n2_xfer2 0 1
rr_xfer2 ret_xfer2 x_xfer2 {rload}

vinj_xfer4 xa_xfer4 x_xfer4 dc 0 ac 0
iinj_xfer4 0 x_xfer4 dc 0 ac 0
rf_xfer4 xa_xfer4 0 {rload}
g1_xfer4 n1_xfer4 0 xa_xfer4 0 {gm1}
r1_xfer4 n1_xfer4 0 {r1}
c1_xfer4 n1_xfer4 0 {1/(2*3.141592653589793*r1*f1_xfer4)}
g2_xfer4 0 n2_xfer4 n1_xfer4 0 {gm2}
r2_xfer4 n2_xfer4 0 {r2_xfer4}
c2_xfer4 n2_xfer4 0 {1/(2*3.141592653589793*r2_xfer4*f2_xfer4)}
eret_xfer4 ret_xfer4 0 n2_xfer4 0 1
rr_xfer4 ret_xfer4 x_xfer4 {rload}

.control
set noaskquit
op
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
.endc
.end
