* drawn trim array: charge of each bit against binary weights
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vref 0 0.4

* x is held at vref, as the OTA's virtual ground holds it. The source's current charges an ideal
* 1 pF, whose voltage is the charge that has reached x. The simulator integrates it by its own
* method, as it does the array's charge, which a meas of the current spikes would not.
vground x vref 0
fcharge 0 charge vground 1
ccharge charge 0 1p
rcharge charge 0 1e15
.ic v(charge)=0

* CONTROLS
* Every plate starts at vref. Bit i moves its plate to vss at (i + 1) x 200 ns and leaves it there, so
* that every edge kicks the other plates downwards, from where the xref switches recover fastest.
vp0 p0 0 pwl(0 0 200n 0 201n {vdd})
vp1 p1 0 pwl(0 0 400n 0 401n {vdd})
vp2 p2 0 pwl(0 0 600n 0 601n {vdd})
vp3 p3 0 pwl(0 0 800n 0 801n {vdd})
vp4 p4 0 pwl(0 0 1000n 0 1001n {vdd})
vp5 p5 0 pwl(0 0 1200n 0 1201n {vdd})
vp6 p6 0 pwl(0 0 1400n 0 1401n {vdd})
vp7 p7 0 pwl(0 0 1600n 0 1601n {vdd})

* DUT
xtrim x vref p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 trim_array

.save v(charge)

.control
tran 0.2n 1.8u

* value of a wave at a moment
define at(wave, moment) wave[mean(time lt moment)*length(time)]

* CHARGE OF EACH BIT
* from 10 ns before its plate leaves vref to 190 ns after
foreach bit 0 1 2 3 4 5 6 7
  let start = 200n*($bit + 1) - 10n
  let q$bit = (at(v(charge), start + 200n) - at(v(charge), start))*1p
end

* STEPS AT THE MAJOR TRANSITIONS
* One trim step is the full range over 255.
let lsb = (q0 + q1 + q2 + q3 + q4 + q5 + q6 + q7)/255
let lsb_ff = abs(lsb)/0.4*1e15
echo "lsb_ff = $&lsb_ff"
let lower = 0
foreach bit 0 1 2 3 4 5 6 7
  let charge = q$bit
  let dnl_steps = (charge - lower)/lsb - 1
  let weight = charge/lsb
  let capacitance_ff = abs(charge)/0.4*1e15
  echo "bit $bit: $&weight steps, $&capacitance_ff fF"
  echo "dnl_steps = $&dnl_steps"
  let lower = lower + charge
end
.endc
.end
