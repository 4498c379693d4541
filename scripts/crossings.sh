#!/usr/bin/env bash
# ==============================================================================
# crossings.sh  --  Shortest bench of each block at the crossings
# ==============================================================================
# Usage: [BENCHES="cell clkgen"] scripts/crossings.sh [JOBS]  (logs in build/crossings/)
set -euo pipefail
jobs=${1:-4}
config=bench/milbo_design.toml
corners="ss_hot ff_hot_low ss_passive_fast ff_passive_slow"
benches=${BENCHES:-"cell clkgen comparator tap_ramp core_headroom regulate"}
mkdir -p build/crossings

# One sim a bench and corner, each in its own copy so that runs never share a folder
run_one() {
    local bench=$1 corner=$2
    local copy=build/crossings/$bench.$corner
    rm -rf "$copy"
    mkdir -p "$copy/build"
    tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C "$copy"
    cp -r build/rtl "$copy/build/"
    if (cd "$copy" && signoff sim "$config" "$bench" --corner "$corner" --samples 0 -j 1) \
            > "build/crossings/$bench.$corner.log" 2>&1; then
        echo "done   $bench $corner"
    else
        echo "FAILED $bench $corner (build/crossings/$bench.$corner.log)"
    fi
}
export -f run_one
export config

for bench in $benches; do
    for corner in $corners; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"'

# Figures
for log in build/crossings/*.log; do
    grep -h -E '^[a-z_]+ [a-z_]+: ' "$log" || echo "$(basename "$log" .log): no figures"
done
