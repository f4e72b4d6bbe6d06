#!/usr/bin/env bash
# ==============================================================================
# run.sh    hoonel_ctrl through the stock ORFS flow
# ==============================================================================

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"

export NUM_CORES="${NUM_CORES:-1}"
export TMPDIR=/tmp
export FLOW_SDC_FILE="$root/flow/constraint.sdc"
export FLOW_RESULTS="$work/results/ihp-sg13g2/hoonel_ctrl/base"
export FLOW_LOGS="$work/logs/ihp-sg13g2/hoonel_ctrl/base"

rm -rf "$work"
mkdir -p "$work"

# Synthesis to routed GDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish) > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow stopped, see build/flow/flow.log" >&2
    exit 1
fi
if [ ! -s "$FLOW_RESULTS/6_final.gds" ]; then
    echo "run.sh: no routed GDS was written" >&2
    exit 1
fi

# Figures
openroad -no_init -no_splash -exit "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 || {
    cat "$work/figures.log" >&2
    echo "run.sh: the figures could not be read" >&2
    exit 1
}
figures="$(grep -E '^(route_violations|setup_slack_ns|hold_slack_ns) = -?[0-9]' "$work/figures.log" || true)"
if [ "$(printf '%s\n' "$figures" | grep -c .)" -ne 3 ]; then
    cat "$work/figures.log" >&2
    echo "run.sh: the figures are incomplete" >&2
    exit 1
fi
echo "$figures"
