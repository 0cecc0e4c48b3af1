column readout: dark and full-scale lines with one photocharge at the line period tline
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline=2.5u trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=1
.include benches/lib/full_scale.sp

* PHOTOCHARGE
* Line 0 is dark and integrates since calibration, line 1 is dark and line 2 full scale. The full-scale
* charge is the same at every line period. full_scale.sp's own source is held at zero, because it
* adds the dark current at mid-swing, which is what this bench measures.
vlevel level 0 0
vcharge charge 0 pwl(0 0 {tline0+tline+1.15u} 0 {tline0+tline+1.151u} 1)
bcharge pd 0 i=v(charge)*swing*qprobe/(tintegrate*max(v(fs_held), 0.05))

* PHOTODIODE DARK CURRENT
* The bench photodiode's junction leaks 0.39 nA at fast_hot, over 10 mV/us on sn. That is the
* sensor's dark current and would hide the readout's own leakage, so it is returned to sn here. Two
* copies held at the ends of the swing measure it, and the source interpolates exponentially between
* them at sn (within 0.1 pA over the swing at ff and 85 C).
vdark_top dark_top 0 {vdd}
xdark_top dark_top 0 photodiode
vdark_bottom dark_bottom 0 {vdd-0.4}
xdark_bottom dark_bottom 0 photodiode
bdark 0 pd i=-i(vdark_top)*exp(ln(max(i(vdark_bottom)/min(i(vdark_top), -1e-18), 1e-3))*({vdd}-v(pd))/0.4)

.save i(vdark_top)
.tran 1n {tline0+2*tline+1.25u}
.control
run
let photodiode_dark_pa = -1e12*i(vdark_top)[0]
echo "photodiode_dark_pa = $&photodiode_dark_pa"
.endc
.include benches/lib/column_waves.sp
.end
