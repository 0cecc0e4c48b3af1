* bootstrapped switch on-resistance and oxide stress
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK DRIVER
vclock phase 0 pulse(0 {vdd} 1u 0.1n 0.1n 1.1u 1.6u 2)
xdriver clk phase vdd 0 sg13g2_buf_1

* INPUT STAIRCASE
* 0.25 to 1.05 V spans the column from a full-scale signal sample at slow_cold to the reset level
* at fast_hot, with margin at both ends.
vinput source 0 pwl(0 0.25 1.25u 0.25 1.26u 0.41 1.4u 0.41 1.41u 0.57 1.55u 0.57 1.56u 0.73
+ 1.7u 0.73 1.71u 0.89 1.85u 0.89 1.86u 1.05)
rinput source in 100

* DUT
xsw in out clk vdd 0 bootswitch

* TEST CURRENT
* The output is held 50 mV above the input through 10 kOhm, so about 4.5 uA flows back through the switch.
vtest test source 0.05
rtest test out 10k
cload out 0 1.5p

.save v(in) v(out) v(test) v(clk) v(vdd) v(xsw.gate) v(xsw.top) v(xsw.bottom) v(xsw.control)
+ v(xsw.clkb) v(xsw.mid)

.control
tran 0.2n 3.2u

* ON-RESISTANCE
* Each input level is read 5 ns before the next step.
let ron_max = 0
let ron_min = 1e12
let boost_min = 10
let level = 0
while level < 6
  let t = 1.245u + level*0.15u
  let before = time lt t
  let i = mean(before)*length(before)
  let vin = v(in)[i]
  let vout = v(out)[i]
  let vtst = v(test)[i]
  let vgate = v(xsw.gate)[i]
  let ron = (vout - vin)/((vtst - vout)/10k)
  let boost = vgate - vin
  echo "level $&vin V: ron $&ron ohm, boost $&boost V"
  if ron > ron_max
    let ron_max = ron
  end
  if ron < ron_min
    let ron_min = ron
  end
  if boost < boost_min
    let boost_min = boost
  end
  let level = level + 1
end

* OXIDE STRESS
* Gate-source and gate-drain of every device, both clock edges included
let g = v(xsw.gate)
let c = v(xsw.control)
let k = v(clk)
let kb = v(xsw.clkb)
let stress = abs(k - v(vdd))
let stress = stress + (abs(k - kb) - stress) * (abs(k - kb) gt stress)
let stress = stress + (abs(k) - stress) * (abs(k) gt stress)
let stress = stress + (abs(g - v(in)) - stress) * (abs(g - v(in)) gt stress)
let stress = stress + (abs(g - v(out)) - stress) * (abs(g - v(out)) gt stress)
let stress = stress + (abs(g - v(vdd)) - stress) * (abs(g - v(vdd)) gt stress)
let stress = stress + (abs(g - v(xsw.top)) - stress) * (abs(g - v(xsw.top)) gt stress)
let stress = stress + (abs(g - v(xsw.bottom)) - stress) * (abs(g - v(xsw.bottom)) gt stress)
let stress = stress + (abs(g - c) - stress) * (abs(g - c) gt stress)
let stress = stress + (abs(c - v(xsw.top)) - stress) * (abs(c - v(xsw.top)) gt stress)
let stress = stress + (abs(k - c) - stress) * (abs(k - c) gt stress)
let stress = stress + (abs(k - v(xsw.bottom)) - stress) * (abs(k - v(xsw.bottom)) gt stress)
let stress = stress + (abs(kb - v(xsw.bottom)) - stress) * (abs(kb - v(xsw.bottom)) gt stress)
let stress = stress + (abs(kb) - stress) * (abs(kb) gt stress)
let stress = stress + (abs(kb - v(xsw.mid)) - stress) * (abs(kb - v(xsw.mid)) gt stress)
let stress = stress + (abs(v(vdd) - v(xsw.mid)) - stress) * (abs(v(vdd) - v(xsw.mid)) gt stress)
let vstress = vecmax(stress)

echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "vgs_boost_min_v = $&boost_min"
echo "vstress_max_v = $&vstress"

* CPU TIME
* ngspice keeps no CPU-time vector, so the ticks of its own process are read from /proc. The
* command avoids '=' and '$', which the control language would take for itself.
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
