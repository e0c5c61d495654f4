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

# deck for one run: $1 = name, $2 = temperature, then "coarse fine" pairs
write_deck() {
  local name=$1 temp=$2
  shift 2
  local n=$# step=$tmax pair
  if [[ -z $step ]]; then
    step=15e-12
    for pair in "$@"; do (( ${pair% *} >= 16 )) && step=10e-12; done
  fi
  local stop
  stop=$(awk -v t0=$start -v tw=$window -v n=$n 'BEGIN { printf "%.4e", t0 + n * tw }')
  {
    echo "* dco bench run"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $stdcells"
    echo ".include $SIGNOFF_NETLIST"
    echo ".option method=trap"
    echo

    echo "* supplies, the cells' own and the buffers'"
    echo "vdd vdd 0 $vdd"
    echo "vdig vdig 0 $vdd"
    echo

    echo "* enables and code pins through 50 ohm and kit buffers"
    echo "vbias_en sbe 0 $vdd"
    echo "rbias_en sbe rbe 50"
    echo "xbuf_be bias_en rbe vdig 0 sg13g2_buf_1"
    echo "vdco_en sde 0 $vdd"
    echo "rdco_en sde rde 50"
    echo "xbuf_de dco_en rde vdig 0 sg13g2_buf_1"
    local pin bit column
    for pin in c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7; do
      bit=${pin:1}
      [[ $pin == c* ]] && column=1 || column=2
      printf '%s\n' "$@" | awk -v vdd=$vdd -v t0=$start -v tw=$window -v b=$bit -v k=$column -v pin=$pin '
        { v = (int($k / 2^b) % 2) * vdd
          if (NR == 1) { s = "0 " v; last = v; next }
          t = t0 + (NR - 1) * tw
          if (v != last) { s = s sprintf(" %.4e %g %.4e %g", t, last, t + 100e-12, v); last = v } }
        END { printf "v%s s%s 0 pwl(%s)\nr%s s%s r%s 50\nxbuf_%s %s r%s vdig 0 sg13g2_buf_1\n", pin, pin, s, pin, pin, pin, pin, pin, pin }'
    done
    echo

    echo "* cells and the next-stage load"
    echo "xbias vdd 0 bias_en nbias bias"
    echo "xdco vdd 0 nbias dco_en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 out dco"
    echo "xload load out vdig 0 sg13g2_buf_1"
    echo "cload out 0 20f"
    echo

    echo "* start the ring from one side, the rest from its operating point"
    echo ".ic v(xdco.ra)=0"
    echo

    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option temp=$temp"
    echo "tran 5p $stop 0 $step"
    echo "wrdata $name.dat v(out)"
    echo "meas tran supply_current avg i(vdd) from=$(awk -v s=$stop -v tw=$window 'BEGIN { printf "%.4e", s - tw }') to=$stop"
    echo "echo \"supply_current \$&supply_current\" > $name.current"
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

# run one deck; prints "coarse fine freq_hz" for each pair. Returns 3 when a
# window has fewer than $least_steps steps a cycle, so that the caller can rerun
# it with a finer step.
measure_codes() {
  local name=$1 temp=$2
  shift 2
  write_deck "$name" "$temp" "$@"
  if ! ngspice -b "$name.sp" > "$name.log" 2>&1; then
    echo "ngspice failed on $name.sp, see $name.log" >&2
    return 1
  fi
  if grep -q -E '^(Error|ERROR)|[Ee]rror:|[Tt]imestep too small' "$name.log"; then
    echo "ngspice reported a failure in $name.log" >&2
    return 1
  fi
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
# fine step, while a coarse step settles in about 2 ns.
sweep_settle=2e-9

# Each run takes its time step and window from the frequencies of the run before
# it, extrapolated to the top of its own stretch. A guess that turns out short of
# the steps a cycle is rerun once with the step from the measured frequencies.
sweep_fine() {
  local fine=$1 range low high c name status
  local f_first= f_last= count=0 run_window run_tmax
  for range in "0 3" "4 7" "8 15" "16 23" "24 31"; do
    read -r low high <<< "$range"
    if [[ -z $f_last ]]; then
      run_window=12e-9
      run_tmax=20e-12
    else
      read -r run_window run_tmax < <(awk -v f0=$f_first -v f1=$f_last -v n=$count \
          -v m=$(( high - low + 1 )) -v ts=$sweep_settle -v k=$least_steps '
        BEGIN {
          slope = (f1 - f0) / (n - 1); if (slope < 0) slope = 0
          printf "%.4e %.4e\n", ts + 3 / f1, 1 / (1.2 * k * (f1 + m * slope)) }')
    fi
    local pairs=()
    for (( c = low; c <= high; c++ )); do pairs+=("$c $fine"); done
    name=sweep_${fine}_$low
    status=0
    window=$run_window settle=$sweep_settle tmax=$run_tmax \
      measure_codes $name "$SIGNOFF_TEMP" "${pairs[@]}" > $name.txt || status=$?
    if (( status == 3 )); then
      run_tmax=$(awk -v t=$run_tmax -v k=$least_steps '{ if (min == "" || $3 < min) min = $3 }
        END { printf "%.4e", t * min / (1.2 * k) }' $name.freq)
      status=0
      window=$run_window settle=$sweep_settle tmax=$run_tmax \
        measure_codes $name "$SIGNOFF_TEMP" "${pairs[@]}" > $name.txt || status=$?
    fi
    (( status == 0 )) || { echo "sweep run $name failed" >&2; return 1; }
    cat $name.txt
    read -r f_first f_last count < <(awk 'NR == 1 { first = $3 } { last = $3 } END { print first, last, NR }' $name.txt)
  done
}

pids=()
for fine in 0 255; do
  sweep_fine $fine > sweep_$fine.txt &
  pids+=($!)
  (( jobs >= 2 )) || { wait "${pids[0]}" || exit 1; pids=(); }
done
status=0
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
(( status == 0 )) || exit 1

table=bands.txt
echo "# coarse fine freq_hz ($SIGNOFF_CORNER, $vdd V, $SIGNOFF_TEMP C)" > $table
cat sweep_0.txt sweep_255.txt >> $table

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

read -r temp_low temp_high < <(awk -v t=$SIGNOFF_TEMP 'BEGIN {
  low = t - 10; high = t + 10; if (low < -40) low = -40; if (high > 125) high = 125
  print low, high }')
drift_tmax=$(awk -v c=$drift_coarse -v k=$least_steps '$1 == c && $2 == 255 { printf "%.4e", 1 / (1.3 * k * $3) }' $table)
pids=()
k=0
status=0
for temp in $temp_low $SIGNOFF_TEMP $temp_high; do
  tmax=$drift_tmax measure_codes drift_$k $temp "$drift_coarse 128" > drift_$k.txt &
  pids+=($!)
  k=$(( k + 1 ))
  if (( ${#pids[@]} >= jobs )); then wait "${pids[0]}" || status=1; pids=("${pids[@]:1}"); fi
done
for pid in "${pids[@]}"; do wait "$pid" || status=1; done
(( status == 0 )) || exit 1

awk -v t0=$temp_low -v t1=$SIGNOFF_TEMP -v t2=$temp_high \
    -v f0=$(awk '{ print $3 }' drift_0.txt) -v f1=$(awk '{ print $3 }' drift_1.txt) -v f2=$(awk '{ print $3 }' drift_2.txt) '
  BEGIN {
    worst = 0
    if (t1 > t0) { d = (f1 - f0) / f1 / (t1 - t0) * 100; if (d * d > worst * worst) worst = d }
    if (t2 > t1) { d = (f2 - f1) / f1 / (t2 - t1) * 100; if (d * d > worst * worst) worst = d }
    printf "drift_freq_mhz = %.3f\n", f1 / 1e6
    printf "drift_pct_per_k = %.5f\n", worst }'
echo "drift_coarse = $drift_coarse"
awk -v v=$vdd '{ printf "power_mw = %.4f\n", -$2 * v * 1e3 }' drift_1.current
