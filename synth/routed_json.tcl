# Routed controller netlist as Yosys JSON, for the transistor netlist of the records.
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_verilog build/logic/column_ctrl.gates.v
hierarchy -check -top column_ctrl
check -assert
write_json build/logic/column_ctrl.gates.json
