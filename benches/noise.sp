column readout noise at the pixel node, estimated from .noise
* ngspice has no periodic noise analysis, so each sampled term is the integrated noise of
* the circuit held in the phase that samples it. Switch gates sit at static levels.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vref_source vref_s 0 0.4
rref vref_s vref 100

* FOLLOWER, SINK AND ROW SWITCH TRACKING ONTO A HOLD CAPACITOR
* The sense node is held mid-swing by a noiseless source, as it floats during readout.
vsn sn 0 {vdd-0.15} ac 1
xbias_a nbias_a pbias_a vdd 0 bias
xpix sn col vdd vdd vdd 0 pixel
xsink col nbias_a 0 col_sink
xhold1 col 0 cap_cmim w=15.76u l=15.76u
xhold2 col 0 cap_cmim w=15.76u l=15.76u
xhold3 col 0 cap_cmim w=15.76u l=15.76u
xhold4 col 0 cap_cmim w=15.76u l=15.76u
cw_col col 0 30f

* READOUT: TRANSFER PHASE
xbias_b nbias_b pbias_b vdd 0 bias
xamp_b hr_b br_b hs_b x_b x_b out_b vref off vdd off off vdd vdd vdd nbias_b vdd 0 cds_amp
xcr_b1 hr_b br_b cap_cmim w=15.76u l=15.76u
xcr_b2 hr_b br_b cap_cmim w=15.76u l=15.76u
xcr_b3 hr_b br_b cap_cmim w=15.76u l=15.76u
xcr_b4 hr_b br_b cap_cmim w=15.76u l=15.76u
xcs_b1 hs_b vref cap_cmim w=15.76u l=15.76u
xcs_b2 hs_b vref cap_cmim w=15.76u l=15.76u
xcs_b3 hs_b vref cap_cmim w=15.76u l=15.76u
xcs_b4 hs_b vref cap_cmim w=15.76u l=15.76u
xtrim_b x_b vref off off off off off off off vdd vdd 0 trim_array
* x floats in this phase. A noiseless path across CF sets its operating point only. Junction
* leakage onto x reaches tens of pA at 85 C, so 1 TOhm drove out to a rail and the operating
* point failed. 100 MOhm holds out within a few mV, and its pole near 1 kHz lies far below
* the double-sampling weight.
rdc_b x_b out_b 100meg noisy=0
cout_b out_b 0 1p
cw_x_b x_b 0 12f    ; route between the drawn cds_amp and trim array
voff off 0 0

* READOUT AT GAIN 2
* Units 2 and 3 leave the loop with their plates on vref and stay on x.
xbias_b2 nbias_b2 pbias_b2 vdd 0 bias
xamp_b2 hr_b2 br_b2 hs_b2 x_b2 x_b2 out_b2 vref off vdd off off vdd off off nbias_b2 vdd 0 cds_amp
xcr_b21 hr_b2 br_b2 cap_cmim w=15.76u l=15.76u
xcr_b22 hr_b2 br_b2 cap_cmim w=15.76u l=15.76u
xcr_b23 hr_b2 br_b2 cap_cmim w=15.76u l=15.76u
xcr_b24 hr_b2 br_b2 cap_cmim w=15.76u l=15.76u
xcs_b21 hs_b2 vref cap_cmim w=15.76u l=15.76u
xcs_b22 hs_b2 vref cap_cmim w=15.76u l=15.76u
xcs_b23 hs_b2 vref cap_cmim w=15.76u l=15.76u
xcs_b24 hs_b2 vref cap_cmim w=15.76u l=15.76u
xtrim_b2 x_b2 vref off off off off off off off vdd vdd 0 trim_array
rdc_b2 x_b2 out_b2 100meg noisy=0
cout_b2 out_b2 0 1p
cw_x_b2 x_b2 0 12f

* READOUT AT GAIN 4
xbias_b4 nbias_b4 pbias_b4 vdd 0 bias
xamp_b4 hr_b4 br_b4 hs_b4 x_b4 x_b4 out_b4 vref off vdd off off off off off nbias_b4 vdd 0 cds_amp
xcr_b41 hr_b4 br_b4 cap_cmim w=15.76u l=15.76u
xcr_b42 hr_b4 br_b4 cap_cmim w=15.76u l=15.76u
xcr_b43 hr_b4 br_b4 cap_cmim w=15.76u l=15.76u
xcr_b44 hr_b4 br_b4 cap_cmim w=15.76u l=15.76u
xcs_b41 hs_b4 vref cap_cmim w=15.76u l=15.76u
xcs_b42 hs_b4 vref cap_cmim w=15.76u l=15.76u
xcs_b43 hs_b4 vref cap_cmim w=15.76u l=15.76u
xcs_b44 hs_b4 vref cap_cmim w=15.76u l=15.76u
xtrim_b4 x_b4 vref off off off off off off off vdd vdd 0 trim_array
rdc_b4 x_b4 out_b4 100meg noisy=0
cout_b4 out_b4 0 1p
cw_x_b4 x_b4 0 12f

* SUMMING-NODE RESET: AZ PHASE
xbias_c nbias_c pbias_c vdd 0 bias
xamp_c hr_c br_c hs_c x_c x_c out_c vref vdd off off off vdd vdd vdd nbias_c vdd 0 cds_amp
xcr_c1 hr_c br_c cap_cmim w=15.76u l=15.76u
xcr_c2 hr_c br_c cap_cmim w=15.76u l=15.76u
xcr_c3 hr_c br_c cap_cmim w=15.76u l=15.76u
xcr_c4 hr_c br_c cap_cmim w=15.76u l=15.76u
xcs_c1 hs_c vref cap_cmim w=15.76u l=15.76u
xcs_c2 hs_c vref cap_cmim w=15.76u l=15.76u
xcs_c3 hs_c vref cap_cmim w=15.76u l=15.76u
xcs_c4 hs_c vref cap_cmim w=15.76u l=15.76u
xtrim_c x_c vref off off off off off off off vdd vdd 0 trim_array
rhr_c hr_c vref 1g noisy=0
rhs_c hs_c vref 1g noisy=0
cout_c out_c 0 1p
cw_x_c x_c 0 12f

* HOLD CAPACITOR KT/C
* A plain resistor charging one hold capacitor gives kT/C at the run's own temperature.
rktc ktc 0 1k
xkt1 ktc 0 cap_cmim w=15.76u l=15.76u
xkt2 ktc 0 cap_cmim w=15.76u l=15.76u
xkt3 ktc 0 cap_cmim w=15.76u l=15.76u
xkt4 ktc 0 cap_cmim w=15.76u l=15.76u

* CAPACITANCE PROBES
vprobe_hold ph 0 dc 0 ac 1
xph1 ph 0 cap_cmim w=15.76u l=15.76u
xph2 ph 0 cap_cmim w=15.76u l=15.76u
xph3 ph 0 cap_cmim w=15.76u l=15.76u
xph4 ph 0 cap_cmim w=15.76u l=15.76u
vprobe_trim pt 0 dc 0 ac 1
xtrim_p pt vref off off off off off off off vdd vdd 0 trim_array

* ISLAND PROBE
* Everything on x to fixed nodes when az opens: a copy of the amplifier, the trim array and the
* wire with x driven from vref and out held there, less the four CF units, whose output plates
* are on out in az. The OTA is biased as in az, with its input pair balanced.
xbias_i nbias_i pbias_i vdd 0 bias
vprobe_island x_i 0 dc 0.4 ac 1
vout_i out_i 0 0.4
xamp_i hr_i br_i hs_i x_i x_i out_i vref off off off off vdd vdd vdd nbias_i vdd 0 cds_amp
xtrim_i x_i vref off off off off off off off vdd vdd 0 trim_array
cw_x_i x_i 0 12f
rhr_i hr_i vref 1g noisy=0
rhs_i hs_i vref 1g noisy=0
vprobe_cf pf 0 dc 0 ac 1
xpf1 pf 0 cap_cmim w=15.76u l=15.76u
xpf2 pf 0 cap_cmim w=15.76u l=15.76u
xpf3 pf 0 cap_cmim w=15.76u l=15.76u
xpf4 pf 0 cap_cmim w=15.76u l=15.76u

.control
set noaskquit
ac lin 1 10k 10k
let follower_gain = mag(v(col))
let hold_c = mag(i(vprobe_hold)) / (2 * pi * 10k)
let trim_c = mag(i(vprobe_trim)) / (2 * pi * 10k)
let island_c = (mag(i(vprobe_island)) - mag(i(vprobe_cf))) / (2 * pi * 10k)

noise v(col) vsn dec 20 100 10g
noise v(out_b) vsn dec 20 100 10g
noise v(x_c, out_c) vsn dec 20 100 10g
noise v(x_c) vsn dec 20 100 10g
noise v(ktc) vsn dec 20 100 10g
noise v(out_b2) vsn dec 20 100 10g
noise v(out_b4) vsn dec 20 100 10g

* CORRELATED DOUBLE SAMPLING
* Two samples 1.8 us apart (a 2.5 us line) filter the follower by 4 sin^2(pi f T), taken
* here as its envelope mean 4x^2/(1+2x^2). The amplifier terms lose their low-frequency
* part between az opening and readout, 0.5 us later, by 2x^2/(1+2x^2).
setplot noise1
let x = pi * frequency * 1.8u
let power = integ(onoise_spectrum^2 * 4 * x^2 / (1 + 2 * x^2))
let follower = sqrt(power[length(power) - 1])
setplot noise3
let x = pi * frequency * 0.5u
let power = integ(onoise_spectrum^2 * 2 * x^2 / (1 + 2 * x^2))
let readout = sqrt(power[length(power) - 1])
setplot noise5
let x = pi * frequency * 0.5u
let power = integ(onoise_spectrum^2 * 2 * x^2 / (1 + 2 * x^2))
let across = sqrt(power[length(power) - 1])
setplot noise7
let x = pi * frequency * 0.5u
let power = integ(onoise_spectrum^2 * 2 * x^2 / (1 + 2 * x^2))
let summing = sqrt(power[length(power) - 1])
setplot noise11
let x = pi * frequency * 0.5u
let power = integ(onoise_spectrum^2 * 2 * x^2 / (1 + 2 * x^2))
let readout = sqrt(power[length(power) - 1])
setplot noise13
let x = pi * frequency * 0.5u
let power = integ(onoise_spectrum^2 * 2 * x^2 / (1 + 2 * x^2))
let readout = sqrt(power[length(power) - 1])

* REFERRED TO THE PIXEL NODE
let gain = ac1.follower_gain
let hold_ktc_uv = 1e6 * sqrt(2) * noise10.onoise_total / gain
let follower_uv = 1e6 * noise1.follower / gain
let readout_uv = 1e6 * noise3.readout / gain
let reset_cf_uv = 1e6 * noise5.across / gain
let reset_island_trim_uv = 1e6 * noise7.summing * ac1.trim_c / ac1.hold_c / gain
let reset_island_uv = 1e6 * noise7.summing * ac1.island_c / ac1.hold_c / gain
let reset_uv = sqrt(reset_cf_uv^2 + reset_island_uv^2)
let vn_pix_uv = sqrt(hold_ktc_uv^2 + follower_uv^2 + readout_uv^2 + reset_uv^2)

* GAINS 2 AND 4
* All four units are on out in az in every mode, so the charge frozen on x and its share at the
* pixel node do not change with the gain. Only the readout is divided by the larger gain.
let readout_g2_uv = 1e6 * noise11.readout / (2 * gain)
let readout_g4_uv = 1e6 * noise13.readout / (4 * gain)
let vn_pix_g2_uv = sqrt(hold_ktc_uv^2 + follower_uv^2 + readout_g2_uv^2 + reset_uv^2)
let vn_pix_g4_uv = sqrt(hold_ktc_uv^2 + follower_uv^2 + readout_g4_uv^2 + reset_uv^2)
let vn_g2_to_g1 = vn_pix_g2_uv / vn_pix_uv
let vn_g4_to_g1 = vn_pix_g4_uv / vn_pix_uv
echo "follower_gain = $&gain"
let hold_pf = 1e12 * ac1.hold_c
echo "hold_pf = $&hold_pf"
echo "hold_ktc_uv = $&hold_ktc_uv"
echo "follower_uv = $&follower_uv"
echo "readout_uv = $&readout_uv"
echo "reset_cf_uv = $&reset_cf_uv"
echo "reset_island_uv = $&reset_island_uv"
echo "reset_island_trim_uv = $&reset_island_trim_uv"
let island_ff = 1e15 * ac1.island_c
echo "island_ff = $&island_ff"
echo "reset_uv = $&reset_uv"
echo "vn_pix_uv = $&vn_pix_uv"
echo "readout_g2_uv = $&readout_g2_uv"
echo "readout_g4_uv = $&readout_g4_uv"
echo "vn_pix_g2_uv = $&vn_pix_g2_uv"
echo "vn_pix_g4_uv = $&vn_pix_g4_uv"
echo "vn_g2_to_g1 = $&vn_g2_to_g1"
echo "vn_g4_to_g1 = $&vn_g4_to_g1"
shell sh $ROOT/benches/lib/cpu_time.sh
.endc
.end
