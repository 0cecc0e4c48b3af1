pixel follower range and reset leakage
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/photodiode.sp

* SUPPLIES
VDD vdd 0 {vdd}
VSS vss 0 0
VREF refsrc 0 0.4
RREF refsrc vref 1k

* CONTROLS
VRST rstin 0 {vdd}
VSEL selin 0 {vdd}
XBUFRST rst_b rstin vdd vss sg13g2_buf_1
XBUFSEL sel selin vdd vss sg13g2_buf_1

* SENSE NODE DRIVE
VSN sndrive vdd dc 0 ac 1
RSN sndrive sn 1k
XPD sn vss photodiode

* PIXEL, SINK AND BIAS
XPIX sn col rst_b sel vdd vss pixel
VISINK col colsink 0
XSINK colsink nbias vss col_sink
XBIAS nbias pbias vdd vss bias

* COLUMN LOAD
XCHOLD col vref cap_cmim w=31.5u l=31.5u
* estimated wire load
CWIRE col vss 0.3p

* RESET PIXEL
* This copy's sense node is held 0.3 V low through 1 GOhm only, so the reset switch restores it alone.
VSNR snrdrive vdd -0.3
RSNR snrdrive snr 1g
VRSTPULSE rstpulse 0 pulse({vdd} 0 100n 1n 1n 200n 1)
XBUFRSTR rstr_b rstpulse vdd vss sg13g2_buf_1
XPDR snr vss photodiode
XPIXR snr colr rstr_b sel vdd vss pixel
XSINKR colr nbias vss col_sink
XCHOLDR colr vref cap_cmim w=31.5u l=31.5u
* estimated wire load
CWIRER colr vss 0.3p

* SINK HEADROOM PROBE
VPROBE probe 0 0.6
XSINKPROBE probe nbias vss col_sink

.control
save v(probe) v(sn) v(col) v(vdd) v(xpix.drain) i(VSN) i(VISINK) i(VPROBE) @n.xpix.xmreset.nsg13_hv_pmos[ids] @n.xpix.xmfollow.nsg13_lv_nmos[igs] @n.xpix.xmfollow.nsg13_lv_nmos[igd] @n.xpix.xmfollow.nsg13_lv_nmos[igb]

* FOLLOWER SWEEP
* A full-scale line takes its reset sample about 0.07 V below the reset level and its signal
* sample 0.30 V lower, so the signal end of the swing lies near sn = vdd - 0.37 V.
dc VSN 0 -0.4 -0.005
let gain = deriv(v(col))
let vdssel = v(vdd) - v(xpix.drain)
let ireset = abs(@n.xpix.xmreset.nsg13_hv_pmos[ids])
let igate = abs(@n.xpix.xmfollow.nsg13_lv_nmos[igs] + @n.xpix.xmfollow.nsg13_lv_nmos[igd] + @n.xpix.xmfollow.nsg13_lv_nmos[igb])
meas dc dcol_dsn_top find gain at=-0.01
meas dc dcol_dsn_bottom find gain at=-0.36
meas dc col_top_v find v(col) at=0
meas dc col_bottom_v find v(col) at=-0.37
meas dc vdssel_max max vdssel
meas dc isink_top find i(VISINK) at=0

* RESET LEAKAGE
meas dc ireset_near find ireset at=-0.1
meas dc ireset_far find ireset at=-0.37
meas dc igate_max max igate
let vds_sel_max_mv = vdssel_max*1e3
let isink_ua = isink_top*1e6
let ileak_pa = max(ireset_near, ireset_far)*1e12
let igate_pa = igate_max*1e12
echo "dcol_dsn_top = $&dcol_dsn_top"
echo "dcol_dsn_bottom = $&dcol_dsn_bottom"
echo "col_top_v = $&col_top_v"
echo "col_bottom_v = $&col_bottom_v"
echo "vds_sel_max_mv = $&vds_sel_max_mv"
echo "isink_ua = $&isink_ua"
echo "ileak_pa = $&ileak_pa"
echo "igate_pa = $&igate_pa"

* SINK HEADROOM
* Headroom is the lowest column voltage at which the sink keeps 95 % of its saturated current,
* taken as the straight line through its current at 0.3 V and 0.4 V.
dc VPROBE 0 0.6 0.002
let iprobe = -i(VPROBE)
meas dc iprobe_low find iprobe at=0.3
meas dc iprobe_high find iprobe at=0.4
let slope = (iprobe_high - iprobe_low)/0.1
let ratio = iprobe/(iprobe_low + slope*(v(probe) - 0.3))
meas dc sink_headroom_v find v(probe) when ratio=0.95 rise=1
echo "sink_headroom_v = $&sink_headroom_v"

* SENSE NODE CAPACITANCE
ac lin 1 1meg 1meg
let csn_ff = abs(imag(i(VSN)))/(2*pi*1e6)*1e15
echo "csn_ff = $&csn_ff"

* Upper bound on the integration error at 85 C: both leakages at their worst over 2 us.
let leak_error_pct = (dc1.ileak_pa + dc1.igate_pa)*1e-12*2e-6/(csn_ff*1e-15)/0.3*100
echo "leak_error_pct = $&leak_error_pct"

* RESET SETTLING
save v(snr) v(rstr_b) v(vdd)
tran 0.5n 400n
let vsup = v(vdd)
let shortfall = v(vdd) - v(snr)
meas tran rst_fall when v(rstr_b)=vsup[0]/2 fall=1
meas tran rst_done when shortfall=1m fall=1
meas tran reset_left find shortfall at=295n
let reset_ns = (rst_done - rst_fall)*1e9
let reset_error_mv = reset_left*1e3
echo "reset_ns = $&reset_ns"
echo "reset_error_mv = $&reset_error_mv"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
