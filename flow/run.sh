#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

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
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=2 "$@"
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

python3 "$root/flow/figures.py" "$work/orfs"
