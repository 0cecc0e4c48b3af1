# Controller in transistors with its ports out of order

The first `cal_gates` record with the routed controller (`signoff sim benches/records.toml cal_gates --corner tt --samples 0` on a4bf739) ran its transient in 34.5 CPU minutes, but ready never rose after rst_n, shr and shs never closed, and the measurement failed with 'no calibration seen'.

## Cause

`synth/gates_to_spice.py` wrote the subcircuit's ports in the order of the netlist's module. Yosys had kept the RTL's order, which is also the order in which `spice/column.sp` instantiates the controller. OpenROAD writes the routed netlist with its ports sorted by name (az, cal, clk, ...), so the column drove the controller's az pin with its clock and its clk pin with cmp. The event-driven benches connect the gates by name through the Verilog wrapper and were not affected.

## Fix

The writer takes the port order as an argument (`--ports`, set in the Makefile to the column's instance order) and fails when that list names a port twice, leaves one out or names one that the netlist lacks. Tests cover the order and both failures.
