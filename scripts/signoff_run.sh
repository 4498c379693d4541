#!/usr/bin/env bash
# ==============================================================================
# signoff_run.sh  --  Whole sign-off run with open items and bench times
# ==============================================================================
set -euo pipefail
config=${1:-signoff/milbo.toml}
name=$(basename "$config" .toml)

echo "== Open items (signoff/pending)"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "none"; fi

echo "== signoff run $config"
start=$(date +%s)
set +e
signoff run "$config"
status=$?
set -e
echo "== signoff took $(( $(date +%s) - start )) s"

# Wall time of each bench run, from its folder's deck and last written file
folder=build/signoff/$name/spec
if [ -d "$folder" ]; then
    echo "== Bench runs (seconds, from each run folder)"
    for run in "$folder"/*/*/; do
        [ -f "$run/run.sp" ] || [ -f "$run/cells.spice" ] || continue
        first=$(stat -c %Y "$run/cells.spice")
        last=$(find "$run" -type f -printf '%T@\n' | sort -n | tail -1 | cut -d. -f1)
        printf '%-40s %6d\n' "${run#$folder/}" $(( last - first ))
    done
fi
exit $status
