#!/usr/bin/env bash
# CPU minutes of every bench run in a sign-off folder, as a Markdown table
# usage: bench_time.sh [SPEC_FOLDER]   (default build/signoff/whelk/spec)
set -euo pipefail

spec=${1:-build/signoff/whelk/spec}
[[ -d $spec ]] || { echo "bench_time: no folder $spec" >&2; exit 1; }

# A command bench prints cpu_minutes itself. A deck bench is one ngspice thread, so
# its time is the span from the deck's writing to the last line of its log.
echo "| bench | run | CPU minutes | from |"
echo "|---|---|---|---|"
total=0
missing=0
for run in "$spec"/*/*/; do
  run=${run%/}
  bench=$(basename "$(dirname "$run")")
  name=$(basename "$run")
  if [[ -f $run/command.log ]]; then
    minutes=$(awk -F ' = ' '$1 == "cpu_minutes" { value = $2 } END { if (value != "") print value }' "$run/command.log")
    from="cpu_minutes"
  elif [[ -f $run/run.log && -f $run/run.sp ]]; then
    minutes=$(awk -v a=$(stat -c %Y "$run/run.sp") -v b=$(stat -c %Y "$run/run.log") 'BEGIN { printf "%.2f", (b - a) / 60 }')
    from="ngspice log"
  else
    minutes=""
    from="no log"
  fi
  if [[ -z $minutes ]]; then
    missing=$(( missing + 1 ))
    echo "| $bench | $name | not printed | $from |"
    continue
  fi
  total=$(awk -v t=$total -v m=$minutes 'BEGIN { print t + m }')
  echo "| $bench | $name | $minutes | $from |"
done
echo
echo "total_cpu_minutes = $total"
echo "runs_without_time = $missing"
(( missing == 0 ))
