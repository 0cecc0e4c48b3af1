* sampler tracking, pedestal, matching and droop
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference refsource 0 0.4
rreference refsource vref 1k
rbottom br vref 100

* COLUMN
* The pixel follower is an 8 kOhm source. The column steps from 0.3 to 1.05 V as the second
* shs window opens, sits at 0.6 V for the matching samples and then falls to 0.3 V for the hold.
vcolumn colsource 0 pwl(0 0.3 1u 0.3 1.001u 1.05 1.4u 1.05 1.401u 0.6 2.5u 0.6 2.501u 0.3)
rcolumn colsource col 8k
* estimated wire load
ccolumn col 0 0.3p

* SAMPLE CLOCKS
vshr shrphase 0 pwl(0 0 1.5u 0 1.5001u {vdd} 1.8u {vdd} 1.8001u 0)
vshs shsphase 0 pwl(0 0 0.5u 0 0.5001u {vdd} 0.8u {vdd} 0.8001u 0 1u 0 1.0001u {vdd} 1.3u {vdd}
+ 1.3001u 0 2u 0 2.0001u {vdd} 2.3u {vdd} 2.3001u 0)
xshr shr shrphase vdd 0 sg13g2_buf_1
xshs shs shsphase vdd 0 sg13g2_buf_1

* DUT
xsampler col shr shs hr br hs vref vdd 0 sampler

* estimated wire load
cresetwire hr 0 20f
csignalwire hs 0 20f

.save v(colsource) v(col) v(hr) v(br) v(hs) v(vref)

.control
tran 1n 102.6u 0 20n

* value of a wave at a moment
define at(wave, moment) wave[mean(time lt moment)*length(time)]

* TRACKING
let track_err = (at(v(hs), 1.299u) - at(v(colsource), 1.299u))*1e3

* PEDESTAL
let pedestal_low = (at(v(hs), 0.85u) - at(v(hs), 0.799u))*1e3
let pedestal_high = (at(v(hs), 1.35u) - at(v(hs), 1.299u))*1e3
let pedestal_span = abs(pedestal_high - pedestal_low)
echo "pedestal at col 0.3 V: $&pedestal_low mV"
echo "pedestal at col 1.05 V: $&pedestal_high mV"

* MATCHING
let match = ((at(v(hr), 2.45u) - at(v(br), 2.45u)) - (at(v(hs), 2.45u) - at(v(vref), 2.45u)))*1e3

* HOLD
* The column falls to 0.3 V after the last samples, so both off switches see 0.3 V across them.
let droop_reset = ((at(v(hr), 102.6u) - at(v(br), 102.6u)) - (at(v(hr), 2.6u) - at(v(br), 2.6u)))*1e3
let droop_signal = ((at(v(hs), 102.6u) - at(v(vref), 102.6u)) - (at(v(hs), 2.6u) - at(v(vref), 2.6u)))*1e3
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
rusage totalcputime
.endc
.end
