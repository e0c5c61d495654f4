#!/usr/bin/env bash
# DCO band sweep (every coarse code at fine 0 and 255) and fixed-code drift
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
: "${SIGNOFF_TEMP:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"

root=$(pwd)
stdcells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
measure=$root/build/bin/whelk_measure
vdd=$SIGNOFF_VDD

# every code pair gets one window; unless the caller sets tmax, the time step
# is set for 50 steps a cycle at 1.3 GHz below coarse 16 and at 2 GHz from there up
start=2e-9
window=8e-9
settle=3.5e-9
tmax=
least_steps=50
jobs=${DCO_JOBS:-$(nproc)}
(( jobs > 4 )) && jobs=4
sample_run=${SIGNOFF_SEED:+1}

# Deck pieces shared with the metamodel and noise benches

# models, solver and supplies; KLU breaks .noise, so a noise deck passes an empty solver
dco_deck_head() {
  local title=$1 solver=${2-klu}
  echo "* $title"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $stdcells"
  echo ".include $SIGNOFF_NETLIST"
  echo ".option method=trap${solver:+ $solver}"
  echo

  echo "* supplies, the cells' own and the buffers'"
  echo "vdd vdd 0 $vdd"
  echo "vdig vdig 0 $vdd"
  echo
}

# pin held at a level through 50 ohm, from source v<pin> for alter
held_pin() {
  echo "v$1 s_$1 0 $2"
  echo "r$1 s_$1 $1 50"
}

dco_cells() {
  echo "* cells and the next-stage load"
  echo "xbias vdd 0 bias_en nbias bias"
  echo "xdco vdd 0 nbias dco_en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 out dco"
  echo "xload load out vdig 0 sg13g2_buf_1"
  echo "cload out 0 20f"
  echo
}

# ngspice on NAME.sp in the current folder, failing on any reported error
run_spice() {
  local name=$1
  if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
    echo "ngspice failed on $name.sp, see $name.log" >&2
    return 1
  fi
  if grep -q -E '^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small|simulation\(s\) aborted' "$name.log"; then
    echo "ngspice reported a failure in $name.log" >&2
    return 1
  fi
}

# deck for one run: $1 = name, $2 = temperatures, then "coarse fine" pairs.
# With one temperature the wave is NAME.dat, with several NAME_0.dat and on.
write_deck() {
  local name=$1 temps=$2
  shift 2
  local n=$# step=$tmax pair
  if [[ -z $step ]]; then
    step=15e-12
    for pair in "$@"; do (( ${pair% *} >= 16 )) && step=10e-12; done
  fi
  local stop from
  stop=$(awk -v t0=$start -v tw=$window -v n=$n 'BEGIN { printf "%.4e", t0 + n * tw }')
  from=$(awk -v s=$stop -v tw=$window 'BEGIN { printf "%.4e", s - tw }')
  {
    dco_deck_head "dco bench run"

    # A kit buffer on each idle pin cost about 14 % of the run time, so pins
    # that stay put in a run are held through 50 ohm alone. A mismatch sample
    # keeps every buffer ahead of the cells, since the kit draws its mismatch in
    # instance order and every run of a sample must see the same cells.
    local pin bit column levels
    if [[ -n $sample_run ]]; then
      echo "* enables and code pins through 50 ohm and kit buffers"
      echo "vbias_en sbe 0 $vdd"
      echo "rbias_en sbe rbe 50"
      echo "xbuf_be bias_en rbe vdig 0 sg13g2_buf_1"
      echo "vdco_en sde 0 $vdd"
      echo "rdco_en sde rde 50"
      echo "xbuf_de dco_en rde vdig 0 sg13g2_buf_1"
    else
      echo "* enables held, and code pins that change through 50 ohm and kit buffers"
      held_pin bias_en $vdd
      held_pin dco_en $vdd
    fi
    for pin in c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7; do
      bit=${pin:1}
      [[ $pin == c* ]] && column=1 || column=2
      levels=$(printf '%s\n' "$@" | awk -v vdd=$vdd -v t0=$start -v tw=$window -v b=$bit -v k=$column '
        { v = (int($k / 2^b) % 2) * vdd
          if (NR == 1) { s = "0 " v; last = v; next }
          t = t0 + (NR - 1) * tw
          if (v != last) { s = s sprintf(" %.4e %g %.4e %g", t, last, t + 100e-12, v); last = v } }
        END { print s }')
      if [[ -n $sample_run ]]; then
        echo "v$pin s$pin 0 pwl($levels)"
        echo "r$pin s$pin r$pin 50"
        echo "xbuf_$pin $pin r$pin vdig 0 sg13g2_buf_1"
      elif [[ $levels == *" "*" "* ]]; then
        echo "v$pin s_$pin 0 pwl($levels)"
        echo "r$pin s_$pin r_$pin 50"
        echo "xbuf_$pin $pin r_$pin vdig 0 sg13g2_buf_1"
      else
        held_pin $pin "${levels#0 }"
      fi
    done
    echo

    dco_cells
    echo "* start the ring from one side, the rest from its operating point"
    echo ".ic v(xdco.ra)=0"
    echo

    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    local temp k=0 wave
    for temp in $temps; do
      wave=$name
      [[ $temps == *" "* ]] && wave=${name}_$k
      echo "option temp=$temp"
      echo "tran 5p $stop 0 $step"
      echo "wrdata $wave.dat v(out)"
      echo "meas tran supply_current avg i(vdd) from=$from to=$stop"
      echo "echo \"supply_current \$&supply_current\" > $wave.current"
      echo "destroy all"
      k=$(( k + 1 ))
    done
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# rising crossings of vdd/2 in each window after its settling time; prints
# "index freq_hz steps_per_cycle" and fails when a window holds fewer than
# two edges
window_freqs() {
  awk -v vh=$(awk -v v=$vdd 'BEGIN { print v / 2 }') -v t0=$start -v tw=$window -v ts=$settle -v n=$2 '
    NR == 1 { next }
    { t = $1; v = $2
      if (NR > 2 && pv < vh && v >= vh) {
        tc = pt + (vh - pv) * (t - pt) / (v - pv)
        w = int((tc - t0) / tw)
        if (tc >= t0 && w < n && tc - t0 - w * tw >= ts) {
          if (!(w in first)) { first[w] = tc; row0[w] = NR }
          last[w] = tc; row1[w] = NR; count[w]++ } }
      pt = t; pv = v }
    END {
      for (w = 0; w < n; w++) {
        if (count[w] < 2) { printf "window %d holds %d edges\n", w, count[w] > "/dev/stderr"; bad = 1; continue }
        printf "%d %.6e %d\n", w, (count[w] - 1) / (last[w] - first[w]), (row1[w] - row0[w]) / (count[w] - 1) }
      exit bad }' "$1"
}

# coarse code for a target frequency, interpolated in a map of 'coarse fine freq_hz' lines
# sorted by coarse code
coarse_near() {
  awk -v t=$1 '
    { c[NR] = $1; f[NR] = $3 }
    END {
      if (t <= f[1]) { print c[1]; exit }
      for (i = 2; i <= NR; i++)
        if (t <= f[i]) { printf "%d\n", c[i-1] + (t - f[i-1]) / (f[i] - f[i-1]) * (c[i] - c[i-1]) + 0.5; exit }
      print c[NR] }' "$2"
}

# run one deck; prints "coarse fine freq_hz" for each pair. Returns 3 when a
# window has fewer than $least_steps steps a cycle, so that the caller can rerun
# it with a finer step.
measure_codes() {
  local name=$1 temp=$2
  shift 2
  write_deck "$name" "$temp" "$@"
  run_spice "$name" || return 1
  window_freqs "$name.dat" $# > "$name.freq" || { echo "window measure failed in $name" >&2; return 1; }
  awk -v least=$least_steps '$3 < least { printf "%s window %d has %d steps a cycle\n", FILENAME, $1, $3 > "/dev/stderr"; bad = 1 }
    END { exit bad }' "$name.freq" || return 3
  printf '%s\n' "$@" | paste -d ' ' - <(awk '{ print $2 }' "$name.freq")
}

# the helper for the loop bench reuses the functions above
[[ "${BASH_SOURCE[0]}" != "$0" ]] && return 0

mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"

# One run for each stretch of coarse codes at a fixed fine code, so that every
# window follows a coarse step alone. The fine DAC creeps for several ns after a
# fine step, while a coarse step settles to about 0.15 % in 2.5 ns and creeps
# by another 0.1 % over the next 10 ns.
sweep_settle=2.5e-9

# A mismatch sample feeds only the overlap row, which counts band seams below
# 1.0 GHz. Its stretches whose seams all lie above 1.05 GHz are still simulated,
# because the overlap tool needs every band, but with 20 steps a cycle and 1 ns
# of settling, which reads those bands up to 1 % low.

# true when every seam that the stretch from coarse $2 at fine $1 touches lies
# above 1.05 GHz, judged from the fine-0 bottoms, which rise with the code
above_seams() {
  local fine=$1 low=$2 code bottom
  (( fine == 0 )) && code=$(( low - 1 )) || code=$low
  (( code >= 0 )) || return 1
  bottom=$(awk -v c=$code '$1 == c && $2 == 0 { print $3 }' sweep_0.txt)
  [[ -n $bottom ]] && awk -v f=$bottom 'BEGIN { exit !(f >= 1.05e9) }'
}

# Each run takes its time step and window from the frequencies of the run before
# it: 52 steps a cycle at the frequency extrapolated to the top of its stretch,
# and room for two periods at the last frequency after the settling time. A
# guess that turns out short of the steps a cycle is rerun once with the step
# from the measured frequencies. The first stretch has nothing to go on, so its
# window holds two periods down to 210 MHz at fine 0 (270 MHz at fine 255) and
# its step gives 50 steps a cycle up to 660 MHz (800 MHz). The bands there span
# 256 to 600 MHz (363 to 768 MHz) from ss at -40 C to ff.
sweep_fine() {
  local fine=$1 range low high c name status steps run_settle
  local f_first= f_last= count=0 run_window run_tmax
  for range in "0 3" "4 7" "8 15" "16 23" "24 31"; do
    read -r low high <<< "$range"
    steps=$least_steps
    run_settle=$sweep_settle
    if [[ -n $sample_run ]] && above_seams $fine $low; then
      steps=20
      run_settle=1e-9
    fi
    if [[ -z $f_last ]]; then
      (( fine == 0 )) && run_window=12e-9 || run_window=10e-9
      (( fine == 0 )) && run_tmax=30e-12 || run_tmax=25e-12
    else
      read -r run_window run_tmax < <(awk -v f0=$f_first -v f1=$f_last -v n=$count \
          -v m=$(( high - low + 1 )) -v ts=$run_settle -v k=$steps '
        BEGIN {
          slope = (f1 - f0) / (n - 1); if (slope < 0) slope = 0
          printf "%.4e %.4e\n", ts + 2 / f1, 1 / (1.05 * k * (f1 + m * slope)) }')
    fi
    local pairs=()
    for (( c = low; c <= high; c++ )); do pairs+=("$c $fine"); done
    name=sweep_${fine}_$low
    status=0
    least_steps=$steps window=$run_window settle=$run_settle tmax=$run_tmax \
      measure_codes $name "$SIGNOFF_TEMP" "${pairs[@]}" > $name.txt || status=$?
    if (( status == 3 )); then
      run_tmax=$(awk -v t=$run_tmax -v k=$steps '{ if (min == "" || $3 < min) min = $3 }
        END { printf "%.4e", t * min / (1.05 * k) }' $name.freq)
      status=0
      least_steps=$steps window=$run_window settle=$run_settle tmax=$run_tmax \
        measure_codes $name "$SIGNOFF_TEMP" "${pairs[@]}" > $name.txt || status=$?
    fi
    (( status == 0 )) || { echo "sweep run $name failed" >&2; return 1; }
    cat $name.txt
    read -r f_first f_last count < <(awk 'NR == 1 { first = $3 } { last = $3 } END { print first, last, NR }' $name.txt)
  done
}

# a sample's fine-255 sweep reads the fine-0 bottoms, so it waits for them
pids=()
for fine in 0 255; do
  sweep_fine $fine > sweep_$fine.txt &
  pids+=($!)
  if (( jobs < 2 )) || [[ -n $sample_run ]]; then
    wait "${pids[0]}" || exit 1
    pids=()
  fi
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
(( status == 0 )) || exit 1

table=bands.txt
echo "# coarse fine freq_hz ($SIGNOFF_CORNER, $vdd V, $SIGNOFF_TEMP C)" > $table
cat sweep_0.txt sweep_255.txt >> $table

# A mismatch sample feeds only the overlap row, so it stops after the sweep.
if [[ -n ${SIGNOFF_SEED:-} ]]; then
  "$measure" overlap $table > overlap.txt
  grep -E '^(band_overlap_min|worst_band) = ' overlap.txt
  exit 0
fi
"$measure" overlap $table

# fixed code for the drift: the band whose fine range puts 1.0 GHz nearest its middle
drift_coarse=$(awk '!/^#/ { f[$1, $2] = $3 }
  END {
    best = -1
    for (c = 0; c < 32; c++) {
      low = f[c, 0]; high = f[c, 255]
      if (low <= 1e9 && high >= 1e9) {
        d = (1e9 - low) / (high - low) - 0.5; if (d < 0) d = -d
        if (best < 0 || d < bestd) { best = c; bestd = d } } }
    print best }' $table)
if (( drift_coarse < 0 )); then
  echo "no coarse band reaches 1.0 GHz, drift not measured" >&2
  exit 1
fi

# drift: the fixed code at the corner's temperature and 10 C either side, in one run
read -r temp_low temp_high < <(awk -v t=$SIGNOFF_TEMP 'BEGIN {
  low = t - 10; high = t + 10; if (low < -40) low = -40; if (high > 125) high = 125
  print low, high }')
tmax=$(awk -v c=$drift_coarse -v k=$least_steps '$1 == c && $2 == 255 { printf "%.4e", 1 / (1.3 * k * $3) }' $table)
write_deck drift "$temp_low $SIGNOFF_TEMP $temp_high" "$drift_coarse 128"
run_spice drift
for k in 0 1 2; do
  window_freqs drift_$k.dat 1 > drift_$k.freq || { echo "window measure failed in drift_$k" >&2; exit 1; }
  awk -v least=$least_steps '$3 < least { printf "%s has %d steps a cycle\n", FILENAME, $3 > "/dev/stderr"; exit 1 }' drift_$k.freq
done

awk -v t0=$temp_low -v t1=$SIGNOFF_TEMP -v t2=$temp_high \
    -v f0=$(awk '{ print $2 }' drift_0.freq) -v f1=$(awk '{ print $2 }' drift_1.freq) -v f2=$(awk '{ print $2 }' drift_2.freq) '
  BEGIN {
    worst = 0
    if (t1 > t0) { d = (f1 - f0) / f1 / (t1 - t0) * 100; if (d * d > worst * worst) worst = d }
    if (t2 > t1) { d = (f2 - f1) / f1 / (t2 - t1) * 100; if (d * d > worst * worst) worst = d }
    printf "drift_freq_mhz = %.3f\n", f1 / 1e6
    printf "drift_pct_per_k = %.5f\n", worst }'
echo "drift_coarse = $drift_coarse"
awk -v v=$vdd '{ printf "power_mw = %.4f\n", -$2 * v * 1e3 }' drift_1.current
