column readout: trim search, then dark and full-scale lines, controller event-driven
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/lib/cal_lines.sp

.control
tran 1n 11.2u
.endc
.include benches/lib/column_waves.sp
.end
