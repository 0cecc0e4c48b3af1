#!/bin/sh
# Self-checking controller testbench in Icarus, on the RTL and on the synthesised gates.
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

iverilog -g2012 -o "$work/rtl.vvp" "$root/rtl/column_ctrl.sv" "$root/benches/logic/column_ctrl_tb.sv"
vvp -n "$work/rtl.vvp" > "$work/rtl.log"
cat "$work/rtl.log"

iverilog -g2012 -o "$work/gates.vvp" "$root/build/logic/column_ctrl.gates.v" \
    "$root/build/logic/sg13g2_stdcell_nospecify.v" "$cells/sg13g2_udp.v" "$root/benches/logic/column_ctrl_tb.sv"
vvp -n "$work/gates.vvp" > "$work/gates.log"
sed -n 's/^\(failures\|unknown_outputs\) = /\1_gates = /p' "$work/gates.log"

grep -q '^failures = ' "$work/rtl.log"
grep -q '^failures = ' "$work/gates.log"
