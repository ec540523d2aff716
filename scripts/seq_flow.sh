#!/usr/bin/env bash
# Route dogts_seq through the stock OpenROAD flow and print its slack and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/seq_flow}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work=$run_dir/orfs
config=$root/flow/dogts_seq/config.mk

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "seq_flow: FLOW_HOME does not point to OpenROAD-flow-scripts" >&2
    exit 1
fi

# Clean work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# Whole flow
start=$(date +%s)
if ! flow > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "seq_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "seq_flow: flow took $(( $(date +%s) - start )) s on 2 cores"

# Figures
status=0
if ! flow run RUN_SCRIPT="$root/flow/dogts_seq/figures.tcl" RUN_LOG_NAME_STEM=seq_flow_figures > figures.log 2>&1; then
    grep "^seq_flow:" figures.log >&2 || true
    echo "seq_flow: the timing and violation run failed, see $work/figures.log" >&2
    status=1
fi
for name in setup_slack_ns hold_slack_ns violations; do
    line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" figures.log || true)
    if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
        echo "seq_flow: no figure $name, see $work/figures.log" >&2
        status=1
    else
        echo "$line"
    fi
done
exit $status
