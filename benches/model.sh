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
  awk '{ printf "dco_fine%s_mhz_%02d %.6f\n", $2, $1, $3 / 1e6 }' "$bands"

  # drift and supply slope of the code nearest 1 GHz at fine 128
  temp_low=$(calc "t = $temp - 10; if (t < -40) t = -40; print t")
  temp_high=$(calc "t = $temp + 10; if (t > 125) t = 125; print t")
  f_mid=$(dco_mhz "$reference_coarse" 128 "$vdd" "$temp")
  f_cold=$(dco_mhz "$reference_coarse" 128 "$vdd" "$temp_low")
  f_hot=$(dco_mhz "$reference_coarse" 128 "$vdd" "$temp_high")
  f_low=$(dco_mhz "$reference_coarse" 128 1.14 "$temp")
  f_high=$(dco_mhz "$reference_coarse" 128 1.26 "$temp")
  echo "dco_tempco_per_k $(calc "printf \"%.6g\", ($f_hot - $f_cold) / ($temp_high - $temp_low) / $f_mid")"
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
for run in coldstart relock bandwidth jitter; do
  if ! "$model" "$run" "$params" --seed "$seed" --metamodel "$fit" > "$out/$run.txt" 2> "$out/$run.err"; then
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
run_figure coldstart cold_start_us
run_figure relock relock_us
run_figure relock wake_us
for name in bandwidth_min_mhz bandwidth_max_mhz peaking_max_db bandwidth_uncal_min_mhz bandwidth_uncal_max_mhz \
    peaking_uncal_max_db; do
  run_figure bandwidth "$name"
done
echo "coarse_tau_fast_ns = $(figure "$coarse/tau.txt" tau_fast_ns)"
echo "coarse_tau_slow_ns = $(figure "$coarse/tau.txt" tau_slow_ns)"
echo "start_points = $(figure "$start/table.txt" dco_restart_points)"
run_figure jitter jitter_ps

# settling rows of the DCO, left without a value when their runs gave none
grep -E '^coarse_settle_ns = [-+0-9.eE]+$' "$coarse/figure.txt" || true
grep -E '^enable_settle_ns = [-+0-9.eE]+$' "$start/figure.txt" || true
cpu_minutes
