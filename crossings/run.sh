#!/usr/bin/env bash
# ==============================================================================
# run.sh    shortest bench of each block at the crossing corners
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

config=crossings/hoonel_crossings.toml
out=build/crossings
benches=(dac ota_op stab views trim)
corners=(ss_hot_low ff_hot_low ff_cold_high ss_fastpassives_cold_low ff_slowpassives_hot_high)
jobs="${CROSSINGS_JOBS:-$(nproc)}"

rm -rf "$out"
mkdir -p "$out"

# One signoff sim a bench and corner, each with its own run folder
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        echo "$bench $corner"
    done
done | CONFIG="$config" OUT="$out" xargs -P "$jobs" -n 2 sh -c '
    signoff sim "$CONFIG" "$1" --corner "$2" --samples 0 --out "$OUT/$1.$2" > "$OUT/$1.$2.log" 2>&1 || true
' sh

# Summary: the figure line and the row lines of every run; a run with no figure
# line counts as failed
status=0
: > "$out/summary.txt"
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        log="$out/$bench.$corner.log"
        if grep -q "^$bench $corner" "$log"; then
            grep "^$bench $corner\|^row " "$log" >> "$out/summary.txt"
        else
            echo "$bench $corner: no figures, see $log" >> "$out/summary.txt"
            status=1
        fi
    done
done
cat "$out/summary.txt"
exit "$status"
