current_design column_ctrl

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n line cmp gain[*]}]

# line enters a two-flop synchroniser, and cmp a single falling-edge flop whose output alone
# feeds every decision, so neither has a timed path into the logic.
set_false_path -from [get_ports {line cmp}]

# rst_n clears only the two reset synchroniser flops. Their output releases every other flop,
# and that path is timed as recovery and removal.
set_false_path -from [get_ports rst_n]

# gain is static. It must be steady from before rst_n rises until the next reset, and its flops
# load it only while the synchronised reset is asserted, so it has no timed path either.
set_false_path -from [get_ports {gain[*]}]

# OUTPUTS
# Each output drives one kit buffer (2.6 fF at most) in front of a column switch, plus its wire.
set_load 0.01 [all_outputs]

# Outputs of the two clock edges are half a cycle apart in the sampling sequence. Each must
# settle within 40 ns of the edge that launches it, to leave the switch drivers 10 ns before
# the other edge moves its own outputs.
set rising_outputs [get_ports {rst_b sel shr shs az eq valid ready}]
set falling_outputs [get_ports {xfer cal p[*]}]
set_output_delay -max 60 -clock clk $rising_outputs
set_output_delay -min 0 -clock clk $rising_outputs
set_output_delay -max 60 -clock clk -clock_fall $falling_outputs
set_output_delay -min 0 -clock clk -clock_fall $falling_outputs

# cfu is az OR a falling-edge flop, so it moves on both edges. Timed against the falling edge
# with 10 ns, a change launched by the rising edge must settle within 40 ns like the other
# outputs, and one launched by the falling edge within 90 ns.
set_output_delay -max 10 -clock clk -clock_fall [get_ports {cfu[*]}]
set_output_delay -min 0 -clock clk -clock_fall [get_ports {cfu[*]}]

