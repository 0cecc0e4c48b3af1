* Event-driven stand-in for the routed controller: its gate-level netlist runs in
* Icarus through d_cosim, with the same ports as build/logic/column_ctrl.gates.sp.
* A deck that sets controller_activity=1 after this file runs the copy that writes the
* switching activity (controller.vcd) from the first rise of ready. ngspice keeps the last .param.
.param controller_activity=0

.subckt column_ctrl clk rst_n line cmp gain0 gain1 rst_b sel shr shs az xfer cal eq
+ p0 p1 p2 p3 p4 p5 p6 p7 cfu1 cfu2 cfu3 valid ready vdd vss
ain [clk rst_n line gain0 gain1] [clk_d rst_n_d line_d gain0_d gain1_d] to_logic
acmp [cmp] [cmp_d] to_logic_cmp
actl [clk_d rst_n_d line_d cmp_d gain0_d gain1_d]
+ [rst_b_d sel_d shr_d shs_d az_d xfer_d cal_d eq_d p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d
+ cfu1_d cfu2_d cfu3_d valid_d ready_d]
+ controller
aout [rst_b_d sel_d shr_d shs_d az_d xfer_d cal_d eq_d p0_d p1_d p2_d p3_d p4_d p5_d p6_d p7_d
+ cfu1_d cfu2_d cfu3_d valid_d ready_d]
+ [rst_b sel shr shs az xfer cal eq p0 p1 p2 p3 p4 p5 p6 p7 cfu1 cfu2 cfu3 valid ready] to_cells
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
* cmp alone has a dead band, so that a cmp still between the rails at a clock edge reaches
* the logic as unknown instead of as a clean level. Clock and reset edges would pass
* through the band as unknown and corrupt every flop.
.model to_logic_cmp adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.if (controller_activity == 1)
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_ctrl_activity.vvp"]
.else
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_ctrl.vvp"]
.endif
.model to_cells dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends column_ctrl
