column readout: trim search 20 us after the supply, dark and full-scale lines, controller in transistors
.include benches/lib/column_bench.sp
.include build/logic/column_ctrl.gates.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The flip-flops in transistors leave no operating point, so the run starts from zero with the
* supply on. rst_n is held low for the datasheet's 20 us, and the clock starts 1 us before it
* rises, so the bias start-up is not paid for with clock edges through every flip-flop.
.param tclk0=19u tline0=25.55u tline=2.5u iph_full=5.6n trst=20.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=60u

* line 0 dark, line 1 full scale
iph pd 0 pwl(0 0 26.7u 0 26.701u {iph_full})

.control
tran 1n 29.2u uic
.endc
.include benches/lib/column_waves.sp
.end
