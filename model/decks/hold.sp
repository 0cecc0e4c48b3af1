held levels of the extracted sampler for the column model
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
* Every node has the 1 TOhm shunt of the whole-column benches, which the model is held to.
* It also gave this deck's operating point the DC paths that it missed at slow_cold.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY, BIAS AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias
vref_src vref_src 0 0.4
rref vref_src vref 100

* CONTROLS
* The amplifier sits in az with the transfer switches open, as while the column samples.
* shr closes from 50 to 350 ns and shs from 400 to 700 ns.
vaz_in az_in 0 {vdd}
vlo_in lo_in 0 0
vshr_in shr_in 0 pwl(0 0 50n 0 51n {vdd} 350n {vdd} 351n 0)
vshs_in shs_in 0 pwl(0 0 400n 0 401n {vdd} 700n {vdd} 701n 0)
xbaz az az_in vdd vss sg13g2_buf_2
xblo lo lo_in vdd vss sg13g2_buf_1
xbshr shr shr_in vdd vss sg13g2_buf_2
xbshs shs shs_in vdd vss sg13g2_buf_2

* COLUMN
* The follower is an 8 kOhm source, and the column carries the sink's capacitor with the
* sink itself off.
vcol col_s 0 0.6
rcol col_s col 8k
xsink col vss vss col_sink
cw_col col vss 30f  ; estimated wire load

* SAMPLER AND ITS LOADS
xsamp col shr shs hr br hs vref vdd vss sampler
xamp hr br hs x x out vref az lo lo lo az az az nbias vdd vss cds_amp
cload out vss 1p
cw_x x vss 12f    ; route between the drawn cds_amp and trim array
cw_out out vss 20f  ; estimated wire load

* OPERATING POINT
* Until its first sample a hold node rests at vref through 1 TOhm.
rdc_hr hr vref 1t noisy=0
rdc_hs hs vref 1t noisy=0

* Three copies, one for each column level, failed their joint operating point at tt, while
* each alone converged, so one copy runs at each level in turn.
.control
set noaskquit
set numdgt=10
save v(col) v(hr) v(br) v(hs)
foreach level 0.3 0.6 0.9
  alter vcol dc = $level
  * The step is capped at 2 ns: with the shunt the 0.6 V run stopped at the shs edge at tt.
  tran 0.5n 750n 0 2n
  meas tran col_r find v(col) at=345n
  meas tran held_r find v(hr) at=390n
  meas tran base_r find v(br) at=390n
  meas tran col_s find v(col) at=695n
  meas tran held_s find v(hs) at=740n
  echo "hold_point r $&col_r $&held_r $&base_r"
  echo "hold_point s $&col_s $&held_s 0"
end
shell sh @ROOT@/benches/lib/cpu_time.sh
.endc
.end
