#!/usr/bin/env bash
# ==============================================================================
# signoff_run.sh  --  Whole sign-off runs with open items and bench times
# ==============================================================================
# Usage: scripts/signoff_run.sh CONFIG...  (each signoff/NAME.toml in turn)
set -euo pipefail
(($#)) || set -- signoff/milbo.toml

echo "== Open items (signoff/pending)"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "none"; fi

status=0
total=0
for config in "$@"; do
    name=$(basename "$config" .toml)
    echo "== signoff run $config"
    start=$(date +%s)
    set +e
    signoff run "$config"
    result=$?
    set -e
    ((result == 0)) || status=$result
    echo "== signoff $name took $(( $(date +%s) - start )) s"

    # Wall time of each bench run, one thread each, from its folder's files
    folder=build/signoff/$name/spec
    [ -d "$folder" ] || continue
    echo "== Bench runs of $name (seconds, from each run folder)"
    for run in "$folder"/*/*/; do
        [ -f "$run/cells.spice" ] || continue
        first=$(stat -c %Y "$run/cells.spice")
        last=$(find "$run" -type f -printf '%T@\n' | sort -n | tail -1 | cut -d. -f1)
        seconds=$(( last - first ))
        total=$(( total + seconds ))
        printf '%-40s %6d\n' "${run#$folder/}" "$seconds"
    done
done
echo "== Bench runs in all: $(( total / 60 )) core-minutes"
exit $status
