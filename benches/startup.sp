bias start-up from a supply ramp
.param tramp=1u
.option method=gear reltol=1e-4

* SUPPLY RAMP
VSUP supply 0 pwl(0 0 {tramp} {vdd})
RSUP supply vdd 100
VSS vss 0 0
VIBIAS vdd vddbias 0

* BIAS
XBIAS nbias pbias vddbias vss bias

* COLUMN LOAD ON NBIAS
* The pixel sits in reset with its row selected, so the column rests at its reset level while the sink
* comes up. Bench resistors stand in for the control drivers and hold sn at the supply, because a sense
* node left floating below the reset threshold holds the time step at tens of picoseconds.
RRST rst_b vss 1k
RSEL sel vdd 1k
RSN sn vdd 10k
XPIX sn col rst_b sel vdd vss pixel
VISINK col colsink 0
XSINK colsink nbias vss col_sink
XCHOLD col vss cap_cmim w=31.5u l=31.5u
* estimated wire load
CWIRE col vss 0.3p

* OTA BIAS INPUT STAND-IN
* Four copies of the 1 uA diode into a PMOS diode whose gate carries the tail and output-stage gates.
XMOTAN otabias nbias vss vss sg13_lv_nmos w=4u l=2u ng=4
XMOTAP otabias otabias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMOTATAIL vdd otabias vdd vdd sg13_lv_pmos w=48u l=1u ng=12
XMOTASOURCE vdd otabias vdd vdd sg13_lv_pmos w=104u l=1u ng=26
* estimated wire load
CWIREBIAS nbias vss 50f

.control
save v(vdd) v(supply) i(VISINK) i(VIBIAS) v(nbias)

* FAST RAMP
tran 10n 30u
let isink = i(VISINK)
meas tran isink_final find isink at=29.9u
let error = abs(isink/isink_final - 1)
meas tran settled_fast when error=0.02 cross=last
meas tran ibias_final find i(VIBIAS) at=29.9u
let start_fast_us = settled_fast*1e6
let isink_fast_ua = isink_final*1e6
let ibias_ua = ibias_final*1e6

* SLOW RAMP
* The slow ramp is timed from the end of the ramp, because the supply is still below its range before it.
alterparam tramp=50u
reset
tran 50n 100u
let isink = i(VISINK)
meas tran isink_final find isink at=99.9u
let error = abs(isink/isink_final - 1)
meas tran settled_slow when error=0.02 cross=last
let start_slow_us = max(settled_slow*1e6 - 50, 0)
let start_us = max(tran1.start_fast_us, start_slow_us)

echo "start_us = $&start_us"
echo "start_fast_us = $&tran1.start_fast_us"
echo "start_slow_us = $&start_slow_us"
let settled_slow_us = settled_slow*1e6
echo "settled_slow_us = $&settled_slow_us"
echo "ibias_ua = $&tran1.ibias_ua"
echo "isink_ua = $&tran1.isink_fast_ua"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
