#!/usr/bin/env bash
# Known answers and refusals of the bench helpers: cpu_minutes, corner_conditions,
# middle_band and bench_time.sh
set -u

project=$(cd "$(dirname "$0")/../.." && pwd)
work=${BENCH_TEST_DIR:-$project/build/bench_tests}
rm -rf "$work" && mkdir -p "$work" || exit 2
cd "$work" || exit 2
failures=0

check() {
  if [[ $2 == "$3" ]]; then
    echo "PASS $1"
  else
    echo "MISS $1: got '$2', expected '$3'"
    failures=$(( failures + 1 ))
  fi
}

# dco.sh reads these when sourced, and returns before its own runs
export SIGNOFF_HEADER=none SIGNOFF_NETLIST=none SIGNOFF_DIR=$work SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 SIGNOFF_CORNER=tt
export PDK_ROOT=${PDK_ROOT:-/nokit}
source "$project/benches/dco.sh" || { echo "MISS benches/dco.sh can't be sourced"; exit 1; }
source "$project/benches/corner_deck.sh" || { echo "MISS benches/corner_deck.sh can't be sourced"; exit 1; }
set +e +o pipefail

# cpu_minutes counts a child's time in minutes, not seconds or nothing. It must run in
# this shell, not in a command substitution, which would start its count from zero.
TIMEFORMAT=%3U+%3S
child=$( { time bash -c 'i=0; while (( i < 400000 )); do i=$(( i + 1 )); done' ; } 2>&1 )
cpu_minutes > cpu.txt
line=$(cat cpu.txt)
child_minutes=$(awk -v c="$child" 'BEGIN { split(c, p, "+"); print (p[1] + p[2]) / 60 }')
figure=$(awk -F ' = ' '$1 == "cpu_minutes" { print $2 }' <<< "$line")
check "cpu_minutes holds the child's time" \
  "$(awk -v f="${figure:-0}" -v c="$child_minutes" 'BEGIN { print (c > 0.005 && f >= c - 0.002 && f <= 1.3 * c + 0.003) ? "yes" : "no" }')" yes

# corners in either key order, the first file that names one wins, a missing one gives nothing
cat > limits.toml <<'TOML'
[[corner]]
name = "slow"
vdd = 1.14
temp = 125

[[corner]]
temp = -40   # cold
name = "fast"
vdd = 1.26

[[spec]]
name = "slow"
temp = 5
TOML
cat > other.toml <<'TOML'
[[corner]]
name = "slow"
vdd = 1.0
temp = 0

[[corner]]
name = "cold"
temp = -40
vdd = 1.14
TOML
check "corner_conditions of the first corner" "$(corner_conditions slow limits.toml other.toml)" "125 1.14"
check "corner_conditions with temp ahead of name" "$(corner_conditions fast limits.toml other.toml)" "-40 1.26"
check "corner_conditions from the second file" "$(corner_conditions cold limits.toml other.toml)" "-40 1.14"
check "corner_conditions of a missing corner" "$(corner_conditions nokit limits.toml other.toml)" ""

# middle_band: the band that puts 1.0 GHz nearest its middle, in either order of the lines
printf '%s\n' "# coarse fine freq_hz" "3 0 0.90e9" "3 255 1.02e9" "4 0 0.95e9" "4 255 1.05e9" > bands.txt
check "middle_band" "$(middle_band bands.txt)" "4 1.0000e+09"
tac bands.txt > bands_reversed.txt
check "middle_band reversed" "$(middle_band bands_reversed.txt)" "4 1.0000e+09"
printf '%s\n' "3 0 0.90e9" "3 255 0.98e9" > low_bands.txt
middle_band low_bands.txt > /dev/null
check "middle_band fails with no band at 1.0 GHz" "$?" 1

# bench_time.sh: a command bench's own figure, a deck's log span, and a run without either
mkdir -p spec/dco/tt spec/tdc/tt spec/model/ss
echo "cpu_minutes = 1.71" > spec/dco/tt/command.log
touch -d "2020-01-01 00:00:00" spec/tdc/tt/run.sp
touch -d "2020-01-01 00:01:30" spec/tdc/tt/run.log
bash "$project/benches/bench_time.sh" spec > time.txt
check "bench_time fails on a run without a time" "$?" 1
check "bench_time total" "$(awk -F ' = ' '$1 == "total_cpu_minutes" { print $2 }' time.txt)" "3.21"
check "bench_time deck" "$(awk -F '|' '$2 ~ /tdc/ { gsub(/ /, "", $4); print $4 }' time.txt)" "1.50"
rm -r spec/model
bash "$project/benches/bench_time.sh" spec > /dev/null
check "bench_time passes with every run timed" "$?" 0
bash "$project/benches/bench_time.sh" no_such_folder > /dev/null 2>&1
check "bench_time fails on a missing folder" "$?" 1

echo "failures = $failures"
(( failures == 0 ))
