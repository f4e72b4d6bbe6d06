#!/usr/bin/env bash
# ==============================================================================
# logic.sh    Icarus run of the view controller testbench
# ==============================================================================

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$(mktemp -d "${TMPDIR:-/tmp}/hoonel_logic.XXXXXX")"
trap 'rm -rf "$work"' EXIT

# Compile and run
if ! iverilog -g2012 -o "$work/tb.vvp" \
        "$root/rtl/hoonel_ctrl.sv" "$root/rtl/tb/hoonel_ctrl_tb.sv" > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "logic.sh: compilation failed" >&2
    exit 1
fi
if ! vvp -n "$work/tb.vvp" > "$work/run.log" 2>&1; then
    cat "$work/run.log" >&2
    echo "logic.sh: simulation failed" >&2
    exit 1
fi

# Figures
# A log without the completion line or without both figures means the bench
# stopped early, so no figure is printed and the script fails.
grep '^FAIL' "$work/run.log" >&2 || true
failures="$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/run.log")"
unknown="$(sed -n 's/^reset_unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/run.log")"
checks="$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$work/run.log")"
if ! grep -qx 'bench complete' "$work/run.log" || [ -z "$failures" ] || [ -z "$unknown" ] \
        || [ -z "$checks" ] || [ "$checks" -lt 100 ]; then
    cat "$work/run.log" >&2
    echo "logic.sh: the bench did not finish" >&2
    exit 1
fi

echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"
