loop gain of the cds amplifier in its az and transfer configurations

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* LOOP BREAK
* This deck redefines ota as a wrapper around the real cell (included locally in ota_core),
* so the cds_amp under test opens its loop at the OTA output. Middlebrook double injection:
* the series voltage and the shunt current are enabled one at a time by alter.
.subckt ota_core inp inn out comp eq nbias vdd vss
.include spice/ota.sp
xcore inp inn out comp eq nbias vdd vss ota
.ends ota_core

.subckt ota inp inn out comp eq nbias vdd vss
xcore inp inn driven comp eq nbias vdd vss ota_core
vinj driven out dc 0 ac 0
iinj 0 out dc 0 ac 0
.ends ota

* ONE COPY WITH ITS LOADS
* Sampler capacitors as the sampler places them, trim array on x, 1 pF on out, own vref.
* The 1 GOhm path sets the DC level of x, which floats in transfer, and is gone above 1 kHz.
.subckt stage col az xfer cal eq p0 p1 p2 p3 p4 p5 p6 p7 nbias vdd vss
vref_src vref_src 0 0.4
rref vref_src vref 1k
cref vref vss 10p
xamp hr br hs x out vref az xfer cal eq nbias vdd vss cds_amp
xcr hr br cap_cmim w=31.5u l=31.5u
xcs hs vref cap_cmim w=31.5u l=31.5u
xtrim x vref p0 p1 p2 p3 p4 p5 p6 p7 vdd vss trim_array
cload out vss 1p
rdc out x 1g
rcol col hs 1k
rhold hr vref 1g
.ends stage

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 1u
xbias nbias nbias vss vss sg13_lv_nmos w=1u l=2u

* CONTROLS
vhi hi_in 0 {vdd}
vlo lo_in 0 0
xbhi hi hi_in vdd vss sg13g2_buf_1
xblo lo lo_in vdd vss sg13g2_buf_1
vcol col_az 0 0.8

* COPIES: AZ (az high, xfer low) AND TRANSFER (az low, xfer high), CAL LOW, CODE 1000_0000
xaz col_az hi lo lo lo lo lo lo lo lo lo lo hi nbias vdd vss stage
xxf col_nc lo hi lo lo lo lo lo lo lo lo lo hi nbias vdd vss stage
rnc col_nc 0 1g

.control
set noaskquit
op
let az_out_v = v(xaz.out)
let xfer_out_v = v(xxf.out)
echo "az_out_v = $&az_out_v"
echo "xfer_out_v = $&xfer_out_v"

* voltage injection
alter @v.xaz.xamp.xota.vinj[acmag] = 1
alter @v.xxf.xamp.xota.vinj[acmag] = 1
ac dec 40 1k 1g
let tv_az = -v(xaz.xamp.xota.driven)/v(xaz.out)
let tv_xf = -v(xxf.xamp.xota.driven)/v(xxf.out)

* current injection
alter @v.xaz.xamp.xota.vinj[acmag] = 0
alter @v.xxf.xamp.xota.vinj[acmag] = 0
alter @i.xaz.xamp.xota.iinj[acmag] = 1
alter @i.xxf.xamp.xota.iinj[acmag] = 1
ac dec 40 1k 1g
let ia = i(v.xaz.xamp.xota.vinj)
let ix = i(v.xxf.xamp.xota.vinj)
let ti_az = -ia/(ia + 1)
let ti_xf = -ix/(ix + 1)
let tv_az = ac1.tv_az
let tv_xf = ac1.tv_xf

* T = (Tv Ti - 1)/(Tv + Ti + 2)
let t_az = (tv_az*ti_az - 1)/(tv_az + ti_az + 2)
let t_xf = (tv_xf*ti_xf - 1)/(tv_xf + ti_xf + 2)
let mag_az = db(t_az)
let mag_xf = db(t_xf)
let ph_az = 180/pi*cph(t_az)
let ph_xf = 180/pi*cph(t_xf)
meas ac ugf_az when mag_az=0
meas ac ugf_xf when mag_xf=0
meas ac phu_az find ph_az at=ugf_az
meas ac phu_xf find ph_xf at=ugf_xf
meas ac loop_gain_db find mag_xf at=10k
let pm_az_deg = 180 + phu_az
let pm_xfer_deg = 180 + phu_xf
let pm_deg = min(pm_az_deg, pm_xfer_deg)
let ugf_xfer_mhz = ugf_xf/1e6
let ugf_az_mhz = ugf_az/1e6
echo "pm_az_deg = $&pm_az_deg"
echo "pm_xfer_deg = $&pm_xfer_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_az_mhz = $&ugf_az_mhz"
echo "ugf_xfer_mhz = $&ugf_xfer_mhz"
echo "loop_gain_db = $&loop_gain_db"
shell python3 -c "import os;r=lambda p:open('/proc/%d/stat'%p).read();p=os.getppid();p=p if 'ngspice' in r(p) else int(r(p).split(')')[-1].split()[1]);s=r(p).split(')')[-1].split();print('cpu_s',chr(61),'%.2f'%((int(s[11])+int(s[12]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
