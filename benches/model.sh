#!/usr/bin/env bash
# whelk loop model at one corner: block parameters from this corner's cells, then the model's runs
# usage: model.sh [OUTDIR]   (OUTDIR defaults to $SIGNOFF_DIR)
set -euo pipefail

fail() {
  echo "model: $*" >&2
  exit 1
}

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER PDK_ROOT; do
  [[ -n "${!name:-}" ]] || fail "$name is not set"
done

root=$(pwd)
out=$(realpath -m "${1:-$SIGNOFF_DIR}")
mkdir -p "$out"
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")
fit_tool=$root/build/bin/whelk_fit
model=$root/build/bin/whelk_model
measure=$root/build/bin/whelk_measure
seed=1

for file in "$header" "$netlist" benches/tdc.sp benches/divider.sp benches/metamodel.sh benches/noise.sh \
    benches/corner_deck.sh benches/dco.sh; do
  [[ -f $file ]] || fail "missing file $file"
done
for tool in "$fit_tool" "$model" "$measure"; do
  [[ -x $tool ]] || fail "$tool not built (build model/ first)"
done
command -v ngspice > /dev/null || fail "ngspice not found"

source "$root/benches/corner_deck.sh"

# DCO metamodel
bash benches/metamodel.sh "$out/metamodel" > "$out/metamodel.log" 2>&1 \
  || fail "benches/metamodel.sh failed, see $out/metamodel.log"
fit=$out/metamodel/dco_fit.txt
[[ -s $fit ]] || fail "no fit file from benches/metamodel.sh"

# DCO frequency of a code at the corner's supply and temperature
dco_mhz() {
  "$fit_tool" eval "$fit" --coarse "$1" --fine "$2" --vdd "$3" --temp "$4" > "$out/eval.txt" 2> "$out/eval.err" \
    || fail "whelk_fit eval failed: $(head -1 "$out/eval.err")"
  figure "$out/eval.txt" freq_mhz
}

vdd=$SIGNOFF_VDD
temp=$SIGNOFF_TEMP

# band table at the corner, 'coarse fine freq_hz'
bands=$out/bands.txt
for (( c = 0; c < 32; c++ )); do
  for f in 0 255; do
    echo "$c $f $(calc "printf \"%.6e\", $(dco_mhz "$c" $f "$vdd" "$temp") * 1e6")"
  done
done > "$bands"

# cpu_seconds NAME: CPU seconds of this shell and its waited-for children so far, into NAME
# The times builtin must run in this shell, since a subshell starts from zero.
cpu_seconds() {
  times > "$out/times.txt"
  printf -v "$1" '%s' "$(awk '{ for (i = 1; i <= NF; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
    END { printf "%.1f\n", total }' "$out/times.txt")"
}

# DCO table from the schematic
# The band search counts at fine 128, so fine 128 is measured in every band it
# tries for the six targets and in the bands the TDC calibration and the band
# choice go to. The loop locks in the band it found or the one above, and
# those bands get 17 fine codes each. Estimates come from the metamodel.
table=$out/table
mkdir -p "$table"
fine_codes="0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255"
for (( c = 0; c < 32; c++ )); do
  for f in $fine_codes; do echo "$c $f $(calc "printf \"%.6e\", $(dco_mhz "$c" $f "$vdd" "$temp") * 1e6")"; done
done > "$table/fit_map.txt"
awk '$2 == 128 { print $1, $3 }' "$table/fit_map.txt" > "$table/fit128.txt"

# Bands of the binary search for a target, measured fine 128 ahead of the fit;
# prints the trials, then the band found
search_bands() {
  awk -v target=$1 'FNR == NR { f[$1] = $2; next } { f[$1] = $2 }
    END {
      kept = 0; coarse = 16
      for (bit = 4; bit >= 0; bit--) {
        printf "%d ", coarse
        slow = f[coarse] <= target
        if (slow) kept = coarse
        if (bit > 0) coarse = kept + 2^(bit - 1)
      }
      print kept }' "$table/fit128.txt" "$table/fine128.txt"
}

cpu_seconds sweep_start
: > "$table/fine128.txt"
for round in 1 2 3 4; do
  wanted=$(for n in 5 6 7 8 9 10; do
    read -r -a trials < <(search_bands ${n}00e6)
    found=${trials[5]}
    echo "${trials[@]:0:5}" $found $(( found + 1 )) $(( found > 29 ? found - 2 : found + 2 ))
  done | tr ' ' '\n' | awk '$1 >= 0 && $1 <= 31' | sort -n -u)
  pairs=()
  for c in $wanted; do
    awk -v c=$c '$1 == c { found = 1 } END { exit !found }' "$table/fine128.txt" || pairs+=("$c 128")
  done
  (( ${#pairs[@]} )) || break
  (
    source "$root/benches/dco.sh"
    cd "$table"
    code_map=fit_map.txt measure_codes fine128_$round "$temp" "${pairs[@]}"
  ) > "$table/fine128_$round.txt" 2> "$table/fine128_$round.err" \
    || fail "the fine-128 points failed, see $table/fine128_$round.err"
  awk '{ print $1, $3 }' "$table/fine128_$round.txt" >> "$table/fine128.txt"
done
(( ${#pairs[@]} == 0 )) || fail "the band search's bands still grew after four rounds"

for n in 5 6 7 8 9 10; do
  read -r -a trials < <(search_bands ${n}00e6)
  echo "$n ${trials[5]}"
done > "$table/search.txt"
table_bands=$(awk '{ print $2; if ($2 < 31) print $2 + 1 }' "$table/search.txt" | sort -n -u)

# fine codes of the lock bands, each estimate the fit scaled to the band's fine 128
awk 'FILENAME == ARGV[1] { fit[$1] = $2; next } FILENAME == ARGV[2] { m[$1] = $2; next }
  { s = ($1 in m) ? m[$1] / fit[$1] : 1; printf "%d %d %.6e\n", $1, $2, $3 * s }' \
  "$table/fit128.txt" "$table/fine128.txt" "$table/fit_map.txt" > "$table/scaled_map.txt"
pairs=()
for c in $table_bands; do
  for f in $fine_codes; do (( f == 128 )) || pairs+=("$c $f"); done
done
(
  source "$root/benches/dco.sh"
  cd "$table"
  code_map=scaled_map.txt measure_codes lock_bands "$temp" "${pairs[@]}"
) > "$table/lock_bands.txt" 2> "$table/lock_bands.err" || fail "the lock bands' points failed, see $table/lock_bands.err"
for c in $table_bands; do awk -v c=$c '$1 == c { print c, 128, $2 }' "$table/fine128.txt"; done >> "$table/lock_bands.txt"
sort -n -k1 -k2 -o "$table/lock_bands.txt" "$table/lock_bands.txt"

# Drift at fine 128 of each band found, at the corner and 10 K inward (both
# sides at tt), over eight periods as the dco bench's drift run
read -r temp_low temp_high < <(awk -v t=$temp 'BEGIN {
  low = t - 10; high = t + 10; if (low < -40) low = t; if (high > 125) high = t; print low, high }')
drift_bands=$(awk '{ print $2 }' "$table/search.txt" | sort -n -u)
for c in $drift_bands; do
  estimate=$(awk -v c=$c '$1 == c { print $2 }' "$table/fine128.txt")
  for t in $(echo $temp_low $temp $temp_high | tr ' ' '\n' | sort -g -u); do
    echo "drift_${c}_$(echo $t | tr -- '-.' 'mp') $c 128 $t $estimate 1.1 55"
  done
done > "$table/drift.plan"
(
  source "$root/benches/dco.sh"
  cd "$table"
  measured_periods=8 measure_points drift < drift.plan
) > "$table/drift.freq" 2> "$table/drift.err" || fail "the drift points failed, see $table/drift.err"
cpu_seconds sweep_end
sweep_cpu_s=$(calc "print $sweep_end - $sweep_start")

# fractional drift a kelvin of each band found: 'coarse tempco'
label_of() { echo "drift_${1}_$(echo $2 | tr -- '-.' 'mp')"; }
for c in $drift_bands; do
  f_low=$(awk -v l=$(label_of $c $temp_low) '$1 == l { print $2 }' "$table/drift.freq")
  f_mid=$(awk -v l=$(label_of $c $temp) '$1 == l { print $2 }' "$table/drift.freq")
  f_high=$(awk -v l=$(label_of $c $temp_high) '$1 == l { print $2 }' "$table/drift.freq")
  [[ -n $f_low && -n $f_mid && -n $f_high ]] || fail "a drift point of band $c is missing from $table/drift.freq"
  echo "$c $(calc "printf \"%.6g\", ($f_high - $f_low) / ($temp_high - $temp_low) / $f_mid")"
done > "$table/drift.txt"

# per-band drift, linear in band number between the bands found and held beyond
tempco_line() {
  awk -v c=$1 '{ b[NR] = $1; d[NR] = $2 }
    END {
      if (c <= b[1]) { print d[1]; exit }
      if (c >= b[NR]) { print d[NR]; exit }
      for (i = 2; i <= NR; i++) if (c <= b[i]) { printf "%.6g\n", d[i-1] + (d[i] - d[i-1]) * (c - b[i-1]) / (b[i] - b[i-1]); exit } }' "$table/drift.txt"
}

# 17 codes of all 32 bands: the lock bands as measured, the others from the fit
# scaled to their measured fine 128 where there is one
awk 'FILENAME == ARGV[1] { have[$1, $2] = $3; band[$1] = 1; next }
  { print $1, $2, (($1 in band) ? have[$1, $2] : $3) }' "$table/lock_bands.txt" "$table/scaled_map.txt" \
  > "$table/dco_table.txt"
[[ $(wc -l < "$table/dco_table.txt") == $(( 32 * 17 )) ]] || fail "the DCO table is not 17 codes of 32 bands"
awk 'FILENAME == ARGV[1] { fit[$1, $2] = $3; next } { e = 100 * (fit[$1, $2] / $3 - 1); if (!seen++ || e * e > w * w) w = e }
  END { printf "%.3f\n", w }' "$table/fit_map.txt" "$table/lock_bands.txt" > "$table/fit_error.txt"

band10=$(awk '$1 == 10 { print $2 }' "$table/search.txt")
fit_drift_b10=$(calc "printf \"%.6g\", ($(dco_mhz $band10 128 "$vdd" "$temp_high") - $(dco_mhz $band10 128 "$vdd" "$temp_low")) / ($temp_high - $temp_low) / $(dco_mhz $band10 128 "$vdd" "$temp")")
drift_b10=$(awk -v c=$band10 '$1 == c { print $2 }' "$table/drift.txt")

# Coarse settling: the dco bench's band step near 1.0 GHz with its 160 ns strobe,
# which also gives the coarse settling row its figure, and the same step with byp
# low. The first gives the fast time constant, the second the slow one. A settling
# figure that fails on a tail still moving at the end of the record leaves its row
# without a value, but the record is still used here.
coarse=$out/coarse
mkdir -p "$coarse"
(
  source "$root/benches/dco.sh"
  declare -F coarse_change dco_coarse_settle step_settle > /dev/null \
    || { echo "benches/dco.sh has no coarse step functions" >&2; exit 1; }
  read -r from to < <(coarse_change "$bands") || { echo "no band change near 1.0 GHz in $bands" >&2; exit 1; }
  dco_coarse_settle "$coarse" "$bands" > "$coarse/figure.txt" \
    || echo "the dco bench's coarse settling figure failed, its record is still used"
  cd "$coarse"
  estimate=$(awk -v c=$to '$1 == c && $2 == 0 { l = $3 } $1 == c && $2 == 255 { h = $3 } END { printf "%.4e", (l + h) / 2 }' "$bands")
  # The open run only gives the slow constant, which is tens of microseconds, so its
  # record is cut to 160 cycles. At tt that reads it 2 % longer than 480 cycles did.
  step_settle coarse_open $from 128 $to 128 160 $estimate 0 || echo "the open run's settling figure failed, its record is still used"
) > "$out/coarse.log" 2>&1 || fail "the dco bench's coarse step failed, see $out/coarse.log"
for file in coarse_settle.freq coarse_open.freq coarse_settle.sp; do
  [[ -s $coarse/$file ]] || fail "no $file from the dco bench's coarse step, see $out/coarse.log"
done
step_at=$(awk '/^vc[0-4] .*pwl\(/ { sub(/.*pwl\(/, ""); split($0, p, " "); printf "%.6e\n", p[3] + 50e-12; exit }' \
  "$coarse/coarse_settle.sp")
[[ -n $step_at ]] || fail "no coarse step in $coarse/coarse_settle.sp"
"$measure" coarse-tau "$coarse/coarse_settle.freq" --open "$coarse/coarse_open.freq" --step-at "$step_at" --strobe-ns 160 \
  > "$coarse/tau.txt" 2> "$coarse/tau.err" || fail "whelk_measure coarse-tau failed: $(head -1 "$coarse/tau.err")"

# the coarse code nearest 1 GHz at fine 128, for the noise runs and the drift terms
reference_coarse=$(for (( c = 0; c < 32; c++ )); do echo "$c $(dco_mhz "$c" 128 "$vdd" "$temp")"; done \
  | awk '{ d = $2 - 1000; if (d < 0) d = -d; if (best == "" || d < bestd) { best = $1; bestd = d } } END { print best }')

# Start from the enable: the dco bench's enable run at its fixed code, the band
# that puts 1.0 GHz nearest its middle in this corner's table, which gives the
# enable settling row its figure. It is tabled every 5 ns for the model's starts.
# A settling figure that fails on its tail leaves the row without a value, but the
# record is still used.
start=$out/start
mkdir -p "$start"
(
  source "$root/benches/dco.sh"
  declare -F dco_enable_settle middle_band > /dev/null || { echo "benches/dco.sh has no enable run" >&2; exit 1; }
  middle=$(middle_band "$bands") || { echo "no band of $bands holds 1.0 GHz" >&2; exit 1; }
  read -r start_coarse start_estimate <<< "$middle"
  dco_enable_settle "$start" "$start_coarse" "$start_estimate" > "$start/figure.txt" \
    || echo "the dco bench's enable settling figure failed, its record is still used"
) > "$out/start.log" 2>&1 || fail "the dco bench's enable run failed, see $out/start.log"
[[ -s $start/enable_settle.freq ]] || fail "no enable_settle.freq from the dco bench's enable run, see $out/start.log"
start_at=$(awk '/^vdco_en .*pwl\(/ { sub(/.*pwl\(/, ""); split($0, p, " "); printf "%.6e\n", p[3] + 50e-12; exit }' \
  "$start/enable_settle.sp")
[[ -n $start_at ]] || fail "no enable step in $start/enable_settle.sp"
"$measure" start-table "$start/enable_settle.freq" --start-at "$start_at" --step-ns 5 \
  > "$start/table.txt" 2> "$start/table.err" || fail "whelk_measure start-table failed: $(head -1 "$start/table.err")"

# noise sensitivities
bash benches/noise.sh "$out/noise" "$reference_coarse" > "$out/noise.log" 2>&1 \
  || fail "benches/noise.sh failed, see $out/noise.log"
noise=$out/noise/noise.txt
[[ -s $noise ]] || fail "no noise figures from benches/noise.sh"
noise_value() {
  awk -v name="$1" '$1 == name { value = $2 } END { if (value != "") print value; else exit 1 }' "$noise" \
    || fail "no $1 in $noise"
}

# TDC and divider
# The tdc deck's first-edge searches, memory and flip bisection feed only the tdc
# bench's own rows, so full = 0 skips them.
run_deck benches/tdc.sp "$out/tdc" 's/^\.param full = 1$/.param full = 0/'
# The divider deck's first run gives the delay and high time, and neither its
# search for the highest counting clock nor its power tail is needed here.
run_deck benches/divider.sp "$out/divider" 's/^\.param search = 1$/.param search = 0/; s/^\.param power_tail = 1$/.param power_tail = 0/'
grep -q '^\.param search = 0$' "$out/divider/deck.sp" || fail "benches/divider.sp has no search parameter to turn off"
grep -q '^\.param power_tail = 0$' "$out/divider/deck.sp" || fail "benches/divider.sp has no power tail to turn off"
tdc=$out/tdc/figures.txt
divider=$out/divider/figures.txt

# parameters of the loop model
params=$out/model_params.txt
{
  echo "# whelk model parameters at $SIGNOFF_CORNER, written by benches/model.sh from this corner's block runs"
  echo "vdd_v $vdd"
  echo "temp_c $temp"
  echo "dco_table_vdd_v $vdd"
  echo "dco_table_temp_c $temp"
  echo "dco_fine_points 17"
  echo "dco_fine_cubic 1"
  k=0
  for f in $fine_codes; do printf "dco_fine_code_%02d %d\n" $k $f; k=$(( k + 1 )); done
  awk '{ if ($1 != band) { band = $1; k = 0 } printf "dco_band_mhz_%02d_%02d %.6f\n", $1, k++, $3 / 1e6 }' "$table/dco_table.txt"

  # drift from the schematic, supply slope from the fit at the code nearest 1 GHz
  echo "dco_tempco_per_k $drift_b10"
  for (( c = 0; c < 32; c++ )); do printf "dco_tempco_per_k_%02d %s\n" $c "$(tempco_line $c)"; done
  f_mid=$(dco_mhz "$reference_coarse" 128 "$vdd" "$temp")
  f_low=$(dco_mhz "$reference_coarse" 128 1.14 "$temp")
  f_high=$(dco_mhz "$reference_coarse" 128 1.26 "$temp")
  echo "dco_supply_per_v $(calc "printf \"%.6g\", ($f_high - $f_low) / 0.12 / $f_mid")"

  tdc_parameters "$tdc"

  echo "divider_delay_ps $(figure "$divider" delay_ps)"
  # the model counts whole DCO cycles, and the deck times the pulse at mid-supply
  echo "divider_high_cycles $(calc "printf \"%.0f\", $(figure "$divider" high_cycles)")"

  echo "dco_jitter_fs $(noise_value dco_period_jitter_fs)"
  echo "dco_flicker_corner_hz $(noise_value dco_flicker_corner_hz)"
  echo "tdc_noise_fs $(noise_value tdc_noise_fs)"
  echo "dco_coarse_tau_fast_ns $(figure "$coarse/tau.txt" tau_fast_ns)"
  echo "dco_coarse_tau_slow_ns $(figure "$coarse/tau.txt" tau_slow_ns)"
  awk -F ' = ' '$1 ~ /^dco_restart_/ { print $1, $2 }' "$start/table.txt"
} > "$params"

# model runs
# A run that fails (a point that never flags lock, for example) leaves its rows without a
# figure, which signoff reports as not measured, and the other runs still give theirs.
failed_runs=()
for run in coldstart coldstart_die die_sweep fill relock bandwidth jitter; do
  if ! "$model" "$run" "$params" --seed "$seed" > "$out/$run.txt" 2> "$out/$run.err"; then
    echo "model: whelk_model $run failed, its figures are not printed: $(head -1 "$out/$run.err")" >&2
    failed_runs+=("$run")
  fi
done
run_figure() {
  local run=$1 name=$2
  [[ " ${failed_runs[*]} " == *" $run "* ]] && return 0
  echo "$name = $(figure "$out/$run.txt" "$name")"
}

echo "fit_rmse_mhz = $(figure "$out/metamodel.log" fit_rmse_mhz)"
echo "fit_sigma_mhz = $(figure "$out/metamodel.log" fit_sigma_mhz)"
echo "tdc_step_ps = $(figure "$tdc" step_ps)"
echo "tdc_edge_plus_ps = $(figure "$tdc" table_edge_plus_ps)"
echo "tdc_edge_minus_ps = $(figure "$tdc" table_edge_minus_ps)"
echo "dco_period_jitter_fs = $(noise_value dco_period_jitter_fs)"
echo "dco_l1m_dbc = $(noise_value dco_l1m_dbc)"
echo "dco_table_bands = $(wc -w <<< $table_bands)"
echo "dco_fine128_bands = $(wc -l < "$table/fine128.txt")"
while read -r n band; do echo "dco_band_n$n = $band"; done < "$table/search.txt"
echo "fit_table_error_max_pct = $(cat "$table/fit_error.txt")"
echo "dco_drift_b10_pct_per_k = $(calc "printf \"%.4f\", 100 * $drift_b10")"
echo "fit_drift_b10_pct_per_k = $(calc "printf \"%.4f\", 100 * $fit_drift_b10")"
echo "dco_table_cpu_minutes = $(calc "printf \"%.3f\", $sweep_cpu_s / 60")"
run_figure coldstart cold_start_us
for name in preset_error_max_pct preset_error_abs_max_pct gain_ratio_min gain_ratio_max r_cal_error_max_pct; do
  run_figure coldstart "$name"
done
for (( n = 5; n <= 10; n++ )); do
  run_figure coldstart cold_start_us_n$n
  run_figure coldstart preset_error_pct_n$n
  run_figure coldstart gain_ratio_n$n
done
for name in cold_start_die_us cold_start_die_failures cold_start_die_skipped; do
  run_figure coldstart_die "$name"
done
[[ " ${failed_runs[*]} " == *" coldstart_die "* ]] || grep -E '^cold_start_die_(us|failed|skipped)_' "$out/coldstart_die.txt" || true
for name in die_sweep_starts die_sweep_failures die_sweep_cold_start_us die_sweep_r_error_max_pct \
    die_sweep_r_error_rms_pct die_sweep_r_misses; do
  run_figure die_sweep "$name"
done
run_figure fill fill_points
run_figure fill fill_cal_fail
[[ " ${failed_runs[*]} " == *" fill "* ]] || grep -E '^fill_(us|preset_error|gain_ratio)' "$out/fill.txt" || true
run_figure relock relock_us
run_figure relock wake_us
for name in bandwidth_min_mhz bandwidth_max_mhz peaking_max_db bandwidth_uncal_min_mhz bandwidth_uncal_max_mhz \
    peaking_uncal_max_db; do
  run_figure bandwidth "$name"
done
for (( n = 5; n <= 10; n++ )); do run_figure bandwidth bandwidth_mhz_n$n; done
echo "coarse_tau_fast_ns = $(figure "$coarse/tau.txt" tau_fast_ns)"
echo "coarse_tau_slow_ns = $(figure "$coarse/tau.txt" tau_slow_ns)"
echo "start_points = $(figure "$start/table.txt" dco_restart_points)"
run_figure jitter jitter_ps

# settling rows of the DCO, left without a value when their runs gave none
grep -E '^coarse_settle_ns = [-+0-9.eE]+$' "$coarse/figure.txt" || true
grep -E '^enable_settle_ns = [-+0-9.eE]+$' "$start/figure.txt" || true
cpu_minutes
