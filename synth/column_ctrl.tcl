# Synthesis of the column controller onto the kit's standard cells.
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

read_liberty -lib $liberty
read_slang rtl/column_ctrl.sv --top column_ctrl
hierarchy -check -top column_ctrl
# The state register keeps the RTL's binary code. One-hot recoding takes ten flops more, and
# each flop's clock pin is a share of the supply current at 10 MHz.
synth -top column_ctrl -flatten -nofsm
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out/column_ctrl.synth.v
