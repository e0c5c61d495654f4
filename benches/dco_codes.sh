#!/usr/bin/env bash
# DCO coarse and fine codes nearest a target frequency, and the fine gain there
set -euo pipefail

target=${1:?usage: dco_codes.sh TARGET_HZ}
source "$(dirname "$0")/dco.sh"
mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"

# run one deck for each argument (a quoted list of "coarse fine" pairs),
# at most $jobs at once, and print every "coarse fine freq_hz" line
run_batch() {
  local prefix=$1
  shift
  local i=0 pids=() files=() status=0 set
  for set in "$@"; do
    local pairs=()
    while read -r c f; do pairs+=("$c $f"); done < <(echo "$set" | tr ',' '\n')
    jobs=1 measure_codes ${prefix}_$i "$SIGNOFF_TEMP" "${pairs[@]}" > ${prefix}_$i.txt &
    pids+=($!)
    files+=(${prefix}_$i.txt)
    i=$(( i + 1 ))
    if (( ${#pids[@]} >= jobs )); then
      for pid in "${pids[@]}"; do wait "$pid" || status=1; done
      pids=()
    fi
  done
  for pid in "${pids[@]}"; do wait "$pid" || status=1; done
  (( status == 0 )) || return 1
  cat "${files[@]}"
}

# coarse map at mid fine code
case $jobs in
  1) map=("0 128,8 128,16 128,24 128,31 128") ;;
  2|3) map=("0 128,16 128,31 128" "8 128,24 128") ;;
  *) map=("0 128,31 128" "8 128" "16 128" "24 128") ;;
esac
run_batch map "${map[@]}" | sort -n > map.txt
estimate=$(coarse_near $target map.txt)

# bands either side of the estimate at fine 0 and 255
sets=()
for (( c = estimate - 1; c <= estimate + 1; c++ )); do
  (( c >= 0 && c <= 31 )) && sets+=("$c 0,$c 255")
done
run_batch band "${sets[@]}" > bands.txt
read -r coarse fine kdco < <(awk -v t=$target '
  { f[$1, $2] = $3; seen[$1] = 1 }
  END {
    best = -1
    for (c in seen) {
      k = (f[c, 255] - f[c, 0]) / 255
      if (k <= 0) continue
      p = (t - f[c, 0]) / k
      d = p - 127.5; if (d < 0) d = -d
      if (best < 0 || d < bestd) { best = c; bestd = d; bestp = p; bestk = k } }
    if (best < 0) exit 1
    p = int(bestp + 0.5); if (p < 0) p = 0; if (p > 255) p = 255
    print best, p, bestk }' bands.txt)

# one more run at the chosen pair
run_batch check "$coarse $fine" > check.txt
read -r _ _ fcheck < check.txt

echo "coarse = $coarse"
echo "fine = $fine"
echo "kdco_hz_per_code = $kdco"
echo "check_freq_hz = $fcheck"
awk -v f=$fcheck -v t=$target 'BEGIN { printf "check_error_pct = %.4f\n", (f - t) / t * 100 }'
