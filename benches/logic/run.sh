#!/bin/sh
# Self-checking testbench of the controller inside the column model, in Icarus, on the RTL and on the synthesised gates.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
model="$root/model/column_model.sv $root/benches/logic/column_tb.sv"
params=+params=$root/model/nominal.params

iverilog -g2012 -s column_tb -o "$work/rtl.vvp" "$root/rtl/column_ctrl.sv" $model
vvp -n "$work/rtl.vvp" "$params" > "$work/rtl.log"
cat "$work/rtl.log"

iverilog -g2012 -s column_tb -o "$work/gates.vvp" "$root/build/logic/column_ctrl.gates.v" \
    "$root/build/logic/sg13g2_stdcell_nospecify.v" "$cells/sg13g2_udp.v" $model
vvp -n "$work/gates.vvp" "$params" > "$work/gates.log"
sed -n 's/^\(failures\|unknown_outputs\) = /\1_gates = /p' "$work/gates.log"

grep -q '^failures = ' "$work/rtl.log"
grep -q '^failures = ' "$work/gates.log"
