column readout: trim search with a bench offset near either end of the trim range
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/lib/cal_lines.sp

* BENCH OFFSET
* A bench capacitor on x is stepped with xfer, so its charge arrives at every transfer and stays
* through compare mode, as an offset of the column would. One trim step is a unit MIM (2.13 fF)
* swung by vref, so the capacitor is sized for inject_steps of those against the xfer swing of vdd.
* The sensing source keeps the bench off the xfer driver. A positive inject_steps lowers the
* untrimmed output and raises the kept code.
.param inject_steps=100
einject inject_s 0 xcol.xfer 0 {inject_steps < 0 ? -1 : 1}
rinject inject_s inject 1k
cinject inject xcol.x {abs(inject_steps) * 2.13f * 0.4 / vdd}

.control
tran 1n 11.2u
.endc
.include benches/lib/column_waves.sp
.end
