column readout: trim search, then dark and full-scale lines, controller in transistors
.include benches/lib/column_bench.sp
.include build/logic/column_ctrl.gates.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/lib/cal_lines.sp

.control
* The flip-flops in transistors leave no operating point to find, so the run starts from
* zero with every supply on, and rst_n low resets them.
tran 1n 11.2u uic
.endc
.include benches/lib/column_waves.sp
.end
