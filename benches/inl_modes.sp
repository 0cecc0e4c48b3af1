column readout at gain 2 or 4: 9 levels over the mode's pixel swing, finer at both ends
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline=2.5u trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u
.include benches/lib/full_scale.sp

* LEVELS
* One level a line, in 16ths of the mode's full scale: 0, 1, 2, 4, 8, 12, 14, 15, 16. The inl
* deck of gain 1 takes 17 levels; at gains 2 and 4 the output swing is the same and the pixel
* swing smaller, and 9 levels keep the steps at both ends, where a bend would show, in 20 us less.
vlevel level 0 pwl(0 0 8.7u 0 8.701u {1/16} 11.2u {1/16} 11.201u {2/16} 13.7u {2/16} 13.701u {4/16}
+ 16.2u {4/16} 16.201u {8/16} 18.7u {8/16} 18.701u {12/16} 21.2u {12/16} 21.201u {14/16}
+ 23.7u {14/16} 23.701u {15/16} 26.2u {15/16} 26.201u 1)

.control
tran 1n 29.4u
.endc
.include benches/lib/column_waves.sp
.end
