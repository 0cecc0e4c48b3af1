pixel figures for the column model: reset level, sense-node capacitance, leakage and follower
.include @HEADER@
.include @STDCELLS@
.include @NETLIST@
.include @ROOT@/benches/photodiode.sp
* Every node has the 1 TOhm shunt of the whole-column benches, which the model is held to.
.option method=gear reltol=1e-4 rshunt=1e12

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
xbias nbias pbias vdd vss bias
vsel_in sel_in 0 {vdd}
xbsel sel sel_in vdd vss sg13g2_buf_1
voff_in off_in 0 {vdd}
xboff rst_off off_in vdd vss sg13g2_buf_1

* SWEPT PIXEL
* The sense node is driven from vdd through 1 kOhm. The meter current is what the node's own
* devices draw, so with no light it is the leakage that discharges sn.
vsn drive vdd dc 0 ac 1
rsn drive meter 1k
vmeter meter sn 0
xpd sn vss photodiode
xpix sn col rst_off sel vdd vss pixel
xsink col nbias vss col_sink
cw_col col vss 30f  ; estimated wire load

* RESET PIXEL
* Held in reset at the operating point, released at 100 ns by a kit buffer.
vrst_in rst_in 0 pwl(0 0 100n 0 101n {vdd})
xbrst rst_b rst_in vdd vss sg13g2_buf_1
xpd_r snr vss photodiode
xpix_r snr colr rst_b sel vdd vss pixel
xsink_r colr nbias vss col_sink
cw_colr colr vss 30f  ; estimated wire load

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=10

* FOLLOWER AND LEAKAGE
dc vsn -0.45 0.05 0.005
wrdata pixel_dc.txt v(col) i(vmeter)

* SENSE-NODE CAPACITANCE
* 10 kHz lies far below the column's pole, so col follows sn as it does while integrating.
foreach level -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0 0.05
  alter vsn dc = $level
  ac lin 1 10k 10k
  let csn = imag(i(vmeter)/v(sn))/(2*pi*10k)
  echo "sn_cap_at $level $&csn"
end

* RESET LEVEL
alter vsn dc = 0
tran 0.2n 400n
let half = v(vdd)[0]/2
let t_open = -1
meas tran t_open when v(rst_b)=half rise=1
if t_open < 0
  echo "pixel: the reset never opened"
  quit 1
end
let t_read = t_open + 100n
meas tran sn_reset find v(snr) at=t_read
echo "sn_reset_v = $&sn_reset"

shell sh @ROOT@/benches/lib/cpu_time.sh
.endc
.end
