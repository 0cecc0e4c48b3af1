* sampler tracking, pedestal, matching and droop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The kit MIM has an internal node behind a 55 mOhm series resistor, and ngspice's default gmin
* on it discharges a held 1.5 pF by about 0.2 mV in 100 us at tt, so gmin is lowered to keep the
* hold figure to the device leakage alone.
.option method=gear reltol=1e-4 gmin=1e-15

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference refsource 0 0.4
rreference refsource vref 1k
rbottom br vref 100

* COLUMN
* The pixel follower is an 8 kOhm source. The column sits at 0.3 V for the first samples, steps to
* 1.05 V as the second shs window opens, sits at 0.6 V for the matching pair and falls to 0.3 V
* for the hold.
vcolumn colsource 0 pwl(0 0.3 1.5u 0.3 1.501u 1.05 1.9u 1.05 1.901u 0.6 3u 0.6 3.001u 0.3)
rcolumn colsource col 8k

* estimated wire load
ccolumn col 0 0.3p

* SAMPLE CLOCKS
vshr shrphase 0 pwl(0 0 0.4u 0 0.4001u {vdd} 0.7u {vdd} 0.7001u 0 2u 0 2.0001u {vdd} 2.3u {vdd}
+ 2.3001u 0)
vshs shsphase 0 pwl(0 0 1u 0 1.0001u {vdd} 1.3u {vdd} 1.3001u 0 1.5u 0 1.5001u {vdd} 1.8u {vdd}
+ 1.8001u 0 2.5u 0 2.5001u {vdd} 2.8u {vdd} 2.8001u 0)
xshr shr shrphase vdd 0 sg13g2_buf_1
xshs shs shsphase vdd 0 sg13g2_buf_1

* DUT
xsampler col shr shs hr br hs vref vdd 0 sampler

* Both switches are open at the operating point, so the hold plates float, and with gmin lowered
* every method but the transient fallback failed at tt. .ic holds them at the column level only
* while the operating point is solved, which adds no path to the hold.
.ic v(hr)=0.3 v(hs)=0.3

.save v(colsource) v(col) v(hr) v(br) v(hs) v(vref)

.control
tran 1n 103.1u 0 20n

* value of a wave at a moment
define at(wave, moment) wave[mean(time lt moment)*length(time)]

* TRACKING
let track_err = (at(v(hs), 1.799u) - at(v(col), 1.799u))*1e3
let column_drop = (at(v(colsource), 1.799u) - at(v(col), 1.799u))*1e3
echo "column below its source at the end of the window: $&column_drop mV"

* PEDESTAL
let pedestal_low = (at(v(hs), 1.35u) - at(v(hs), 1.299u))*1e3
let pedestal_high = (at(v(hs), 1.85u) - at(v(hs), 1.799u))*1e3
let pedestal_span = abs(pedestal_high - pedestal_low)
echo "pedestal at col 0.3 V: $&pedestal_low mV"
echo "pedestal at col 1.05 V: $&pedestal_high mV"

* MATCHING
let match = ((at(v(hr), 2.95u) - at(v(br), 2.95u)) - (at(v(hs), 2.95u) - at(v(vref), 2.95u)))*1e3

* HOLD
* Both samples hold 0.6 V while the column sits at 0.3 V, the lowest level it reaches.
let droop_reset = ((at(v(hr), 103.1u) - at(v(br), 103.1u)) - (at(v(hr), 3.1u) - at(v(br), 3.1u)))*1e3
let droop_signal = ((at(v(hs), 103.1u) - at(v(vref), 103.1u)) - (at(v(hs), 3.1u) - at(v(vref), 3.1u)))*1e3
echo "droop of hr: $&droop_reset mV, of hs: $&droop_signal mV"
let droop = droop_signal
if abs(droop_reset) > abs(droop_signal)
  let droop = droop_reset
end

echo "track_err_mv = $&track_err"
echo "pedestal_mv = $&pedestal_low"
echo "pedestal_mv = $&pedestal_high"
echo "pedestal_span_mv = $&pedestal_span"
echo "match_mv = $&match"
echo "droop_mv = $&droop"

* CPU TIME
* ngspice keeps no CPU-time vector, so the ticks of its own process are read from /proc. The
* command avoids '=' and '$', which the control language would take for itself.
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
