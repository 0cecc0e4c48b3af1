# Liberty power of the routed controller at the typical corner, with a bench run's switching activity.
set root $::env(ROOT)
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

read_liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $root/build/logic/column_ctrl.gates.v
link_design column_ctrl
read_sdc $root/flow/column_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $root/build/logic/column_ctrl.gates.spef

# ACTIVITY
read_vcd -scope column_ctrl_cosim/controller $::env(ACTIVITY_VCD)
report_activity_annotation
report_power -digits 8
