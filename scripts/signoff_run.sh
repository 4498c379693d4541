#!/usr/bin/env bash
# ==============================================================================
# signoff_run.sh  --  Whole sign-off runs with open items and bench times
# ==============================================================================
# Usage: scripts/signoff_run.sh CONFIG...  (each signoff/NAME.toml in turn)
set -euo pipefail
(($#)) || set -- signoff/milbo.toml

echo "== Open items (signoff/pending)"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "none"; fi

# CPU seconds of the shell's waited-for children, user and system
cpu_seconds() {
    local ticks
    ticks=$(getconf CLK_TCK)
    awk -v ticks="$ticks" '{ sub(/.*\) /, ""); split($0, field, " "); print int((field[14] + field[15]) / ticks) }' /proc/$$/stat
}

status=0
total=0
cpu=0
longest=0
longest_run=none
for config in "$@"; do
    name=$(basename "$config" .toml)
    echo "== signoff run $config"
    start=$(date +%s)
    # CPU of signoff and of every process that it waited for
    before=$(cpu_seconds)
    set +e
    signoff run "$config"
    result=$?
    set -e
    ((result == 0)) || status=$result
    used=$(( $(cpu_seconds) - before ))
    cpu=$(( cpu + used ))
    echo "== signoff $name took $(( $(date +%s) - start )) s, $used CPU-s"

    # Wall time of each bench run, spec rows and planted faults alike, one
    # thread each, from its folder's files
    folder=build/signoff/$name
    [ -d "$folder" ] || continue
    echo "== Bench runs of $name (seconds, from each run folder)"
    while read -r cells; do
        run=$(dirname "$cells")
        first=$(stat -c %Y "$cells")
        last=$(find "$run" -type f -printf '%T@\n' | sort -n | tail -1 | cut -d. -f1)
        seconds=$(( last - first ))
        total=$(( total + seconds ))
        if (( seconds > longest )); then longest=$seconds; longest_run="$name/${run#$folder/}"; fi
        printf '%-56s %6d\n' "${run#$folder/}" "$seconds"
    done < <(find "$folder" -name cells.spice | sort)
done
echo "== Bench runs in all: $(( total / 60 )) core-minutes"
# An eighth of the total at most, so that eight workers finish together
echo "== Longest bench run: $longest_run, $longest s, $(( total ? 100 * longest / total : 0 )) % of all"
echo "== CPU of the sign-off runs in all: $(( cpu / 60 )) core-minutes"
exit $status
