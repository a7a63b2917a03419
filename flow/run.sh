#!/usr/bin/env bash
# The control logic (rtl/*.sv, top ks_logic) through the stock OpenROAD-flow-scripts flow for sky130hd,
# from synthesis to the final layout and its reports, in a folder of its own (default build/flow).
# Usage: flow/run.sh [FOLDER]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

# OpenROAD-flow-scripts' flow folder: FLOW_HOME, where this machine installs it when unset
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Each run starts empty, so its reports are all from these sources
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs where TMPDIR is long and TERM is unset or dumb
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-3}

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1 || {
    echo "flow/run.sh: the flow failed; see $work/flow.log" >&2
    tail -n 20 flow.log >&2
    exit 1
}
echo "flow/run.sh: finished in $(( $(date +%s) - start )) s; reports in $work/reports" >&2
