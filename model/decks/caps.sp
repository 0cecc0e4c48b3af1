transfer-state capacitances and the ota's open-loop response for the column model
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
* Every node has the 1 TOhm shunt of the whole-column benches, which the model is held to.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
vhi_in hi_in 0 {vdd}
vlo_in lo_in 0 0
xbhi hi hi_in vdd vss sg13g2_buf_1
xblo lo lo_in vdd vss sg13g2_buf_1

* SAMPLER IN TRANSFER
* Both switches open, col at mid-swing, every port held by its own source, so that each
* source current is the charge that the driven port moves onto that port.
vs_col s_col 0 0.6
vs_shr s_shr 0 0
vs_shs s_shs 0 0
vs_hr s_hr 0 dc 0.4 ac 0
vs_br s_br 0 dc 0.4 ac 0
vs_hs s_hs 0 dc 0.4 ac 0
vs_vref s_vref 0 0.4
vs_vdd s_vdd 0 {vdd}
xsamp s_col s_shr s_shs s_hr s_br s_hs s_vref s_vdd vss sampler

* AMPLIFIER IN TRANSFER
* x and out are held by sources, so the x source carries the island's charge alone.
* hs and br float on x through their closed transfer switches.
xbias_t nbias_t pbias_t vdd vss bias
vt_ref t_ref_s 0 0.4
rt_ref t_ref_s t_ref 100
vt_x t_x 0 dc 0.4 ac 0
vt_out t_out 0 dc 0.55 ac 0
xamp_t t_hr t_br t_hs t_x t_x t_out t_ref lo hi lo lo hi hi hi nbias_t vdd vss cds_amp
xtrim_t t_x t_ref lo lo lo lo lo lo lo hi vdd vss trim_array
xread_t t_out lo lo hi t_cmp vdd vss reader
cw_x_t t_x vss 12f    ; route between the drawn cds_amp and trim array
cw_out_t t_out vss 20f ; estimated wire load

* AMPLIFIER WITH TRANSFER SWITCHES OPEN
* for the capacitance that hs brings from the transfer switch
xbias_s nbias_s pbias_s vdd vss bias
vo_ref o_ref_s 0 0.4
ro_ref o_ref_s o_ref 100
vo_x o_x 0 0.4
vo_out o_out 0 0.55
vo_hr o_hr 0 0.6
vo_hs o_hs 0 dc 0.6 ac 0
xamp_o o_hr o_br o_hs o_x o_x o_out o_ref lo lo lo lo hi hi hi nbias_s vdd vss cds_amp
xtrim_o o_x o_ref lo lo lo lo lo lo lo hi vdd vss trim_array
xread_o o_out lo lo hi o_cmp vdd vss reader
cw_x_o o_x vss 12f    ; route between the drawn cds_amp and trim array
cw_out_o o_out vss 20f ; estimated wire load

* OPEN LOOP IN TRANSFER
* The loop is opened between x and the ota's input xa. A 1 GH choke closes it at DC only
* and carries the island's leakage, and vshift puts out at 0.55 V, mid-range.
xbias_g nbias_g pbias_g vdd vss bias
vg_ref g_ref_s 0 0.4
rg_ref g_ref_s g_ref 100
vg_col g_col 0 0.6
xsamp_g g_col lo lo g_hr g_br g_hs g_ref vdd vss sampler
xamp_g g_hr g_br g_hs g_x g_xa g_out g_ref lo hi lo lo hi hi hi nbias_g vdd vss cds_amp
xtrim_g g_x g_ref lo lo lo lo lo lo lo hi vdd vss trim_array
xread_g g_out lo lo hi g_cmp vdd vss reader
cload_g g_out vss 1p
cw_x_g g_x vss 12f    ; route between the drawn cds_amp and trim array
cw_out_g g_out vss 20f ; estimated wire load
vg_inj g_xa g_x dc 0 ac 0
lg_choke g_out g_shift 1g
vg_shift g_x g_shift -0.15

.control
set noaskquit
set numdgt=10
op
echo "ota_out_op_v = $&v(g_out)"
echo "ota_x_op_v = $&v(g_x)"

* The first run drives hr, x of the transfer copy, hs of the open copy and the open loop.
* The second drives hs and out, the third br.
alter @vs_hr[acmag] = 1
alter @vt_x[acmag] = 1
alter @vo_hs[acmag] = 1
alter @vg_inj[acmag] = 1
ac dec 10 10 1g
alter @vs_hr[acmag] = 0
alter @vt_x[acmag] = 0
alter @vo_hs[acmag] = 0
alter @vg_inj[acmag] = 0
alter @vs_hs[acmag] = 1
alter @vt_out[acmag] = 1
ac dec 10 10 1g
alter @vs_hs[acmag] = 0
alter @vt_out[acmag] = 0
alter @vs_br[acmag] = 1
ac dec 10 10 1g

* CAPACITANCES AT 100 kHz
* A source's branch current flows from its node into the source, so the port that a source
* holds receives i and the driven port gives -i.
let w = 2*pi*100k
let c_hr_br = imag(ac1.i(vs_br))/w
let c_x_total = -imag(ac1.i(vt_x))/w
let c_hs_open = -imag(ac1.i(vo_hs))/w
let c_hs_total = -imag(ac2.i(vs_hs))/w
let c_hs_br = imag(ac2.i(vs_br))/w
let c_x_out = imag(ac2.i(vt_x))/w
let c_br_total = -imag(ac3.i(vs_br))/w
let c_br_hr = imag(ac3.i(vs_hr))/w
let c_br_hs = imag(ac3.i(vs_hs))/w
meas ac cap_hr_br find c_hr_br at=100k
meas ac cap_x_total find c_x_total at=100k
meas ac cap_hs_open find c_hs_open at=100k
meas ac cap_hs_total find c_hs_total at=100k
meas ac cap_hs_br find c_hs_br at=100k
meas ac cap_x_out find c_x_out at=100k
meas ac cap_br_total find c_br_total at=100k
meas ac cap_br_hr find c_br_hr at=100k
meas ac cap_br_hs find c_br_hs at=100k
echo "cap_hr_br = $&cap_hr_br"
echo "cap_x_total = $&cap_x_total"
echo "cap_hs_open = $&cap_hs_open"
echo "cap_hs_total = $&cap_hs_total"
echo "cap_hs_br = $&cap_hs_br"
echo "cap_x_out = $&cap_x_out"
echo "cap_br_total = $&cap_br_total"
echo "cap_br_hr = $&cap_br_hr"
echo "cap_br_hs = $&cap_br_hs"

* OPEN-LOOP GAIN
setplot ac1
let gain = -v(g_out)/v(g_xa)
let gain_mag = mag(gain)
meas ac ota_gain_low find gain_mag at=100
meas ac ota_unity when gain_mag=1 fall=1
echo "ota_gain = $&ota_gain_low"
echo "ota_gbw_hz = $&ota_unity"

shell sh @ROOT@/benches/lib/cpu_time.sh
.endc
.end
