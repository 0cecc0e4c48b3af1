column readout: 17 levels over the pixel swing, finer in the first and last eighths
.include benches/lib/column_bench.sp
.include benches/lib/column_ctrl_cosim.sp
.include spice/column.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk0=0 tline0=7.55u tline=2.5u trst=2.05u
.param vdd_start={vdd} tramp=1n vdd_step=0 tstep=40u
.include benches/lib/full_scale.sp

* LEVELS
* One level a line, in 32nds of full scale. Steps are 1/32 in the first and last eighths, where a
* bend near the reset level or the sink's headroom would show, 1/16 next to them and 1/8 between.
vlevel level 0 pwl(0 0 8.7u 0 8.701u {1/32} 11.2u {1/32} 11.201u {2/32} 13.7u {2/32} 13.701u {3/32}
+ 16.2u {3/32} 16.201u {4/32} 18.7u {4/32} 18.701u {6/32} 21.2u {6/32} 21.201u {8/32} 23.7u {8/32}
+ 23.701u {12/32} 26.2u {12/32} 26.201u {16/32} 28.7u {16/32} 28.701u {20/32} 31.2u {20/32}
+ 31.201u {24/32} 33.7u {24/32} 33.701u {26/32} 36.2u {26/32} 36.201u {28/32} 38.7u {28/32}
+ 38.701u {29/32} 41.2u {29/32} 41.201u {30/32} 43.7u {30/32} 43.701u {31/32} 46.2u {31/32}
+ 46.201u 1)

.control
tran 1n 49.4u
.endc
.include benches/lib/column_waves.sp
.end
