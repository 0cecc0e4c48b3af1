#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
synthesis=$root/build/logic/column_ctrl.synth.v
simulated=${1:+$(realpath "$1")}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
[ -f "$synthesis" ] || { echo "flow: no synthesised netlist $synthesis (make logic)" >&2; exit 1; }
[ -z "$simulated" ] || [ -f "$simulated" ] || { echo "flow: no routed netlist $simulated to compare" >&2; exit 1; }

# Every run starts from an empty work folder, because ORFS rebuilds only what make sees as stale.
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
cd "$work/orfs"

# KLayout writes its settings under HOME, so HOME is moved into the run folder. CI's empty HOME then works too.
HOME=$work/orfs/home
mkdir -p "$HOME"
export HOME

orfs() {
    make --no-print-directory --file="$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" SYNTH_NETLIST="$synthesis" NUM_CORES=2 "$@"
}

# FLOW
start=$(date +%s)
if ! orfs finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "flow: ORFS stopped, see $work/orfs/flow.log" >&2
    exit 1
fi

# REPORTS
if ! orfs run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_column > report.log 2>&1; then
    tail -n 40 report.log >&2
    echo "flow: the final report failed, see $work/orfs/report.log" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s" >&2

# ONE NETLIST
# The column benches simulate a routed netlist of an earlier run of this flow. The figures below
# hold for it only where both runs routed the same netlist.
if [ -n "$simulated" ] && ! cmp -s "$work/orfs/results/ihp-sg13g2/column_ctrl/base/6_final.v" "$simulated"; then
    echo "flow: the routed netlist differs from $simulated, which the column benches simulate" >&2
    exit 1
fi

python3 "$root/flow/figures.py" "$work/orfs"
