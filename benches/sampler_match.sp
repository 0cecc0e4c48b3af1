* drawn sampler: error of the sampled step over bright and dark lines
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference refsource 0 0.4
rreference refsource vref 1k
rbottom br vref 100

* COLUMN
* The pixel follower is an 8 kOhm source. Each line of 1.2 us holds the reset level for shr and
* the signal level for shs. A full-scale line moves the column by 0.25 V, a dark line not at all.
* Lines: one to settle at the top of the range, bright, dark, then one to settle at the bottom,
* bright, dark. The settling lines are not measured.
vcolumn colsource 0 pwl(0 1.05 1.8u 1.05 1.801u 0.80 2.4u 0.80 2.401u 1.05 3.6u 1.05 3.601u 0.55
+ 5.4u 0.55 5.401u 0.30 6.0u 0.30 6.001u 0.55)
rcolumn colsource col 8k
ccolumn col 0 0.3p

* SAMPLE CLOCKS
vshr shrphase 0 pwl(0 0 0.2u 0 0.2001u {vdd} 0.5u {vdd} 0.5001u 0 1.4u 0 1.4001u {vdd}
+ 1.7u {vdd} 1.7001u 0 2.6u 0 2.6001u {vdd} 2.9u {vdd} 2.9001u 0 3.8u 0 3.8001u {vdd}
+ 4.1u {vdd} 4.1001u 0 5.0u 0 5.0001u {vdd} 5.3u {vdd} 5.3001u 0 6.2u 0 6.2001u {vdd}
+ 6.5u {vdd} 6.5001u 0)
vshs shsphase 0 pwl(0 0 0.7u 0 0.7001u {vdd} 1.0u {vdd} 1.0001u 0 1.9u 0 1.9001u {vdd}
+ 2.2u {vdd} 2.2001u 0 3.1u 0 3.1001u {vdd} 3.4u {vdd} 3.4001u 0 4.3u 0 4.3001u {vdd}
+ 4.6u {vdd} 4.6001u 0 5.5u 0 5.5001u {vdd} 5.8u {vdd} 5.8001u 0 6.7u 0 6.7001u {vdd}
+ 7.0u {vdd} 7.0001u 0)
xshr shr shrphase vdd 0 sg13g2_buf_1
xshs shs shsphase vdd 0 sg13g2_buf_1

* DUT
xsampler col shr shs hr br hs vref vdd 0 sampler

* The held plates have no DC path with both switches open, so they start at the first column level.
.ic v(hr)=1.05 v(hs)=1.05

.save v(col) v(hr) v(br) v(hs) v(vref)

.control
tran 1n 7.2u 0 20n

* value of a wave at a moment
define at(wave, moment) wave[mean(time lt moment)*length(time)]

* STEP ERROR
* The held difference, read 150 ns after shs opens, against the column's own step between the
* ends of the two windows.
foreach line 1 2 4 5
  let start = 1.2u*$line
  let held = (at(v(hr), start + 1.15u) - at(v(br), start + 1.15u)) - (at(v(hs), start + 1.15u) - at(v(vref), start + 1.15u))
  let step = at(v(col), start + 0.49u) - at(v(col), start + 0.99u)
  let step_error = (held - step)*1e3
  let step_mv = step*1e3
  echo "line $line: column step $&step_mv mV"
  echo "step_error_mv = $&step_error"
end
.endc
.end
