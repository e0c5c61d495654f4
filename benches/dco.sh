#!/usr/bin/env bash
# DCO bands, drift and fine settling, and the code-step runs that the model bench calls
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
: "${SIGNOFF_TEMP:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"

root=$(pwd)
stdcells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
measure=$root/build/bin/whelk_measure
vdd=$SIGNOFF_VDD
code_pins="c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7"

# Every code pair runs from its own operating point, so no internal node has to
# settle after a code step. The ring starts from one side, its first period is
# dropped, and the next ones are measured. Each pair takes its time step from an
# estimate of its frequency, aiming at aim_steps a cycle, so that the trapezoid
# rule's phase error (about 3.3/N^2 of a period at N steps) is the same in every
# band. A pair that ends short of least_steps or of its edges is run again with
# the step and stop time from what it read.
least_steps=50
aim_steps=55
measured_periods=2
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

# ports of the dco subcircuit in the netlist, continuation lines joined
dco_ports() {
  awk 'tolower($1) == ".subckt" && tolower($2) == "dco" { inside = 1; for (i = 3; i <= NF; i++) printf "%s ", $i; next }
    inside && $1 == "+" { for (i = 2; i <= NF; i++) printf "%s ", $i; next }
    inside && /^\+/ { sub(/^\+/, ""); printf "%s ", $0; next }
    inside { exit }' "$SIGNOFF_NETLIST"
}

dco_has_byp() {
  [[ " $(dco_ports) " == *" byp "* ]]
}

# The DCO's pins by name: vss on ground, en on dco_en, the rest on nets of their
# own names. A byp pin is held low through 50 ohm unless the deck drives it
# itself (dco_byp_driven set).
dco_cells() {
  local ports port line=""
  ports=$(dco_ports)
  [[ -n $ports ]] || { echo "no .subckt dco in $SIGNOFF_NETLIST" >&2; return 1; }
  for port in $ports; do
    case $port in
      vss) line+=" 0" ;;
      en) line+=" dco_en" ;;
      *) line+=" $port" ;;
    esac
  done
  echo "* cells and the next-stage load"
  if [[ " $ports " == *" byp "* && -z ${dco_byp_driven:-} ]]; then
    held_pin byp 0
  fi
  echo "xbias vdd 0 bias_en nbias bias"
  echo "xdco$line dco"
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

# Enables and code pins of a deck whose codes are set by alter. The kit draws
# its mismatch in instance order at parse time, so every deck of a sample must
# keep the same instances ahead of the cells. A sample keeps the fifteen pin
# buffers that its decks always had there, and other decks hold their pins
# through 50 ohm alone, since the buffers cost about 14 % of the run time.
static_pins() {
  local pin
  if [[ -n $sample_run ]]; then
    echo "* enables and code pins through 50 ohm and kit buffers"
    echo "vbias_en sbe 0 $vdd"
    echo "rbias_en sbe rbe 50"
    echo "xbuf_be bias_en rbe vdig 0 sg13g2_buf_1"
    echo "vdco_en sde 0 $vdd"
    echo "rdco_en sde rde 50"
    echo "xbuf_de dco_en rde vdig 0 sg13g2_buf_1"
    for pin in $code_pins; do
      echo "v$pin s$pin 0 0"
      echo "r$pin s$pin r$pin 50"
      echo "xbuf_$pin $pin r$pin vdig 0 sg13g2_buf_1"
    done
  else
    echo "* enables and code pins through 50 ohm"
    held_pin bias_en $vdd
    held_pin dco_en $vdd
    for pin in $code_pins; do held_pin $pin 0; done
  fi
  echo
}

# rough frequency of a code before anything is measured: 200 MHz to 2.8 GHz
# brackets every band of the corners
guess_low_hz() { awk -v c=$1 -v f=$2 'BEGIN { printf "%.4e\n", 200e6 + 25e6 * c + 0.4e6 * f }'; }
guess_high_hz() { awk -v c=$1 -v f=$2 'BEGIN { printf "%.4e\n", 700e6 + 55e6 * c + 1.5e6 * f }'; }

# Deck of points read as 'label coarse fine temp stop tmax' lines, each a
# transient of its own from the operating point. $2 lists the saved vectors.
points_deck() {
  local title=$1 vectors=$2
  dco_deck_head "$title"
  static_pins
  dco_cells
  echo "* start the ring from one side, the rest from its operating point"
  echo ".ic v(xdco.ra)=0"
  echo

  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  awk -v v=$vdd -v vectors="$vectors" '{
    for (b = 0; b < 5; b++) printf "alter vc%d = %s\n", b, (int($2 / 2^b) % 2) ? v : 0
    for (b = 0; b < 8; b++) printf "alter vf%d = %s\n", b, (int($3 / 2^b) % 2) ? v : 0
    printf "option temp=%s\ntran 5p %s 0 %s\nwrdata %s.dat %s\ndestroy all\n", $4, $5, $6, $1, vectors }'
  echo ".endc"
  echo ".end"
}

# Rising crossings of vdd/2 in a wave, found on a cubic through the four samples
# around each; prints 'time row' lines
rising_edges() {
  awk -v vh=$(awk -v v=$vdd 'BEGIN { print v / 2 }') '
    function value(x,   i, j, s, p) {
      s = 0
      for (i = 0; i < 4; i++) {
        p = vv[i]
        for (j = 0; j < 4; j++) if (j != i) p *= (x - tt[j]) / (tt[i] - tt[j])
        s += p }
      return s }
    NR == 1 { next }
    { n++; t[n % 4] = $1; v[n % 4] = $2
      # the crossing lies between rows n-2 and n-1, with n-3 and n as outer points
      if (n >= 4 && v[(n - 2) % 4] < vh && v[(n - 1) % 4] >= vh) {
        for (k = 0; k < 4; k++) { tt[k] = t[(n - 3 + k) % 4]; vv[k] = v[(n - 3 + k) % 4] }
        lo = tt[1]; hi = tt[2]
        for (k = 0; k < 50; k++) { mid = (lo + hi) / 2; if (value(mid) >= vh) hi = mid; else lo = mid }
        printf "%.15e %d\n", (lo + hi) / 2, n - 1 } }' "$1"
}

# frequency of a point's wave from its second to its (2 + periods)th rising
# crossing; prints 'freq_hz steps_per_cycle edges', with freq_hz 0 when the wave
# holds too few edges
point_freq() {
  rising_edges "$1" | awk -v m=$2 '
    { t[NR] = $1; row[NR] = $2 }
    END {
      if (NR < m + 2) { printf "0 0 %d\n", NR; exit }
      printf "%.7e %d %d\n", m / (t[m + 2] - t[2]), (row[m + 2] - row[2]) / m, NR }'
}

# stop time and step of a point from a frequency estimate: the step for
# aim steps a cycle at the estimate, the stop for two periods and the measured
# ones at the estimate divided by margin, plus a fifth of a period
point_times() {
  awk -v f=$1 -v margin=$2 -v aim=$3 -v m=$measured_periods 'BEGIN {
    printf "%.4e %.4e\n", (m + 2.2) * margin / f, 1 / (aim * f) }'
}

# Measure points read as 'label coarse fine temp estimate_hz margin aim' lines,
# shared among point_jobs decks (one unless the caller sets it) that run side by
# side; prints 'label freq_hz'. A point that falls short is run again, at most twice.
measure_points() {
  local name=$1 round label coarse fine temp estimate margin aim stop tmax freq steps edges k
  local decks=${point_jobs:-1} pending
  pending=$(cat)
  : > $name.points
  for round in 0 1 2; do
    [[ -n $pending ]] || break
    # share the points among the decks in turn
    local pids=() status=0
    for (( k = 0; k < decks; k++ )); do
      local deck=${name}_r${round}_$k
      awk -v k=$k -v n=$decks 'NR % n == k' <<< "$pending" | while read -r label coarse fine temp estimate margin aim; do
        read -r stop tmax < <(point_times $estimate $margin $aim)
        echo "$label $coarse $fine $temp $stop $tmax"
      done > $deck.plan
      [[ -s $deck.plan ]] || continue
      points_deck "dco bench points" "v(out) ${point_vectors:-}" < $deck.plan > $deck.sp
      run_spice $deck &
      pids+=($!)
    done
    for k in "${pids[@]}"; do wait $k || status=1; done
    (( status == 0 )) || return 1

    # judge every point; short ones go round again with a better estimate
    local next=""
    while read -r label coarse fine temp estimate margin aim; do
      read -r freq steps edges < <(point_freq $label.dat $measured_periods)
      if [[ $freq != 0 ]] && (( steps >= least_steps )); then
        echo "$label $freq $steps" >> $name.points
      elif [[ $freq != 0 ]]; then
        next+="$label $coarse $fine $temp $freq 1.1 $aim"$'\n'
      else
        next+="$label $coarse $fine $temp $(awk -v f=$estimate 'BEGIN { printf "%.4e", f / 2 }') $margin $aim"$'\n'
      fi
    done <<< "$pending"
    pending=${next%$'\n'}
  done
  if [[ -n $pending ]]; then
    echo "points still short after three rounds in $name:" >&2
    echo "$pending" >&2
    return 1
  fi
  awk '{ print $1, $2 }' $name.points
}

# Frequency estimate of (coarse, fine) from a map of 'coarse fine freq_hz' lines:
# a parabola through the three map codes nearest in coarse at the same fine code
map_estimate() {
  awk -v c=$1 -v f=$2 '
    $2 == f { n++; x[n] = $1; y[n] = $3 }
    END {
      if (n == 0) exit 1
      if (n == 1) { printf "%.4e\n", y[1]; exit }
      for (i = 1; i <= n; i++) for (j = i + 1; j <= n; j++) if (x[j] < x[i]) {
        s = x[i]; x[i] = x[j]; x[j] = s; s = y[i]; y[i] = y[j]; y[j] = s }
      k = 1
      for (i = 1; i <= n; i++) { d = x[i] - c; if (d < 0) d = -d; if (i == 1 || d < best) { best = d; k = i } }
      if (n == 2) { printf "%.4e\n", y[1] + (y[2] - y[1]) * (c - x[1]) / (x[2] - x[1]); exit }
      a = k - 1; if (a < 1) a = 1; if (a + 2 > n) a = n - 2
      e = 0
      for (i = a; i < a + 3; i++) {
        p = y[i]
        for (j = a; j < a + 3; j++) if (j != i) p *= (c - x[j]) / (x[i] - x[j])
        e += p }
      printf "%.4e\n", e }' "$3"
}

# Rough frequencies of "coarse fine" pairs from the wide guesses, at 20 steps a
# cycle and one measured period; the trapezoid rule reads those about 0.8 %
# slow, which is put back. $1 = name, $2 = temperature; prints 'coarse fine
# freq_hz' lines sorted by code.
rough_map() {
  local name=$1 temp=$2 pair c f low high
  shift 2
  for pair in "$@"; do
    read -r c f <<< "$pair"
    low=$(guess_low_hz $c $f)
    high=$(guess_high_hz $c $f)
    echo "${name}_${c}_$f $c $f $temp $high $(awk -v l=$low -v h=$high 'BEGIN { printf "%.4f", h / l }') 20"
  done | least_steps=20 measured_periods=1 measure_points $name > $name.freq || return 1
  awk '{ split($1, part, "_"); n = length(part)
    printf "%d %d %.6e\n", part[n - 1], part[n], $2 * (1 + 3.3 / 400) }' $name.freq | sort -n -k1 -k2
}

# rough map of coarse codes at fine 0 and 255: $1 = name, $2 = temperature, then codes
coarse_map() {
  local name=$1 temp=$2 c pairs=()
  shift 2
  for c in "$@"; do pairs+=("$c 0" "$c 255"); done
  rough_map $name $temp "${pairs[@]}"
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

# Frequencies of code pairs at one temperature: $1 = name, $2 = temperature,
# then "coarse fine" pairs; prints "coarse fine freq_hz" for each pair. Without
# a map in $code_map the points start from the rough guesses.
measure_codes() {
  local name=$1 temp=$2 pair c f map=${code_map:-}
  shift 2
  if [[ -z $map ]]; then
    rough_map ${name}_rough $temp "$@" > ${name}_rough.txt || return 1
    map=${name}_rough.txt
  fi
  for pair in "$@"; do
    read -r c f <<< "$pair"
    echo "${name}_${c}_$f $c $f $temp $(map_estimate $c $f $map) 1.05 $aim_steps"
  done | measure_points $name > $name.freq || return 1
  for pair in "$@"; do
    read -r c f <<< "$pair"
    awk -v l=${name}_${c}_$f -v c=$c -v f=$f '$1 == l { print c, f, $2 }' $name.freq
  done
}

# A pin that holds its level, or steps from logic level $2 to $3 at $4 through
# 50 ohm and a kit buffer as in the loop: $1 = pin
stepped_pin() {
  local pin=$1 before=$2 after=$3 edge=$4
  if (( before == after )); then
    (( before )) && held_pin $pin $vdd || held_pin $pin 0
  else
    awk -v p=$pin -v b=$before -v a=$after -v v=$vdd -v t=$edge 'BEGIN {
      printf "v%s s_%s 0 pwl(0 %g %.4e %g %.4e %g)\n", p, p, b * v, t, b * v, t + 100e-12, a * v
      printf "r%s s_%s r_%s 50\nxbuf_%s %s r_%s vdig 0 sg13g2_buf_1\n", p, p, p, p, p, p }'
  fi
}

# byp strobed high from $1 for $2 seconds (0 holds it low) through a kit buffer,
# when the DCO has the pin
byp_strobe() {
  local edge=$1 strobe=$2
  dco_has_byp || return 0
  if [[ $strobe != 0 ]]; then
    awk -v v=$vdd -v t=$edge -v w=$strobe 'BEGIN {
      printf "vbyp s_byp 0 pwl(0 0 %.4e 0 %.4e %g %.4e %g %.4e 0)\n", t, t + 100e-12, v, t + w, v, t + w + 100e-12 }'
  else
    echo "vbyp s_byp 0 0"
  fi
  echo "rbyp s_byp r_byp 50"
  echo "xbuf_byp byp r_byp vdig 0 sg13g2_buf_1"
}

# Settling after a code step: $1 = name, $2 = coarse before, $3 = fine before,
# $4 = coarse after, $5 = fine after, $6 = cycles after the step, $7 = frequency
# estimate after the step, $8 = byp strobe (s, 0 for none). The step comes 20
# cycles after the start, and the pins that change are driven through 50 ohm and
# kit buffers as in the loop; prints the figures of whelk_measure settle. With
# 'off' as the codes before, the step is the rise of en at the codes after.
step_settle() {
  local name=$1 c0=$2 f0=$3 c1=$4 f1=$5 cycles=$6 estimate=$7 strobe=$8
  local edge stop tmax pin bit
  read -r edge stop tmax < <(awk -v f=$estimate -v n=$cycles -v k=$aim_steps 'BEGIN {
    e = 20 / f; printf "%.4e %.4e %.4e\n", e, e + (n + 2) * 1.05 / f, 1 / (k * f * 1.03) }')
  {
    dco_deck_head "dco bench settling run"
    echo "* enables and still codes held, changing pins and byp through 50 ohm and kit buffers"
    held_pin bias_en $vdd
    if [[ $c0 == off ]]; then
      stepped_pin dco_en 0 1 $edge
      c0=$c1; f0=$f1
    else
      held_pin dco_en $vdd
    fi
    for pin in $code_pins; do
      bit=${pin:1}
      if [[ $pin == c* ]]; then
        stepped_pin $pin $(( (c0 >> bit) & 1 )) $(( (c1 >> bit) & 1 )) $edge
      else
        stepped_pin $pin $(( (f0 >> bit) & 1 )) $(( (f1 >> bit) & 1 )) $edge
      fi
    done
    byp_strobe $edge $strobe
    echo
    dco_byp_driven=1 dco_cells
    echo ".ic v(xdco.ra)=0"
    echo
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    # The default reltol of 1e-3 leaves a Newton residue of the starving gates' edge
    # currents, about 9 nA into the DCO's filtered nslow, which drifts the band by
    # 3 MHz/us. At 1e-4 about 1 nA is left, a sixth of what the tail check allows.
    echo "option temp=$SIGNOFF_TEMP reltol=1e-4"
    echo "tran 5p $stop 0 $tmax"
    echo "wrdata $name.dat v(out)"
    echo ".endc"
    echo ".end"
  } > $name.sp
  run_spice $name || return 1

  # steps a cycle after the step, from the rows between the first and last edge
  rising_edges $name.dat | awk -v from=$edge -v least=$least_steps -v n=$name '
    $1 < from { next }
    count == 0 { r0 = $2 } { r1 = $2; count++ }
    END { if (count < 3 || (r1 - r0) / (count - 1) < least) {
      printf "%s has %d steps a cycle\n", n, count < 3 ? 0 : (r1 - r0) / (count - 1) > "/dev/stderr"; exit 1 } }' || return 1
  local at=--step-at
  [[ $2 == off ]] && at=--start-at
  "$measure" settle $name.dat --vdd $vdd $at $(awk -v t=$edge 'BEGIN { printf "%.4e", t + 50e-12 }') \
    --from $(awk -v f=$estimate 'BEGIN { printf "%.4e", 2 / f }') --dump $name.freq
}

# The band change for the coarse settling: among the changes to or from a band
# whose fine range holds 1.0 GHz, the one that toggles most coarse bits, the
# nearest to 1.0 GHz among equals; prints 'from to' from a table of 'coarse fine
# freq_hz' lines
coarse_change() {
  awk '!/^#/ { f[$1, $2] = $3 }
    function toggled(a, b,   k, n) { n = 0; for (k = 0; k < 5; k++) if (int(a / 2^k) % 2 != int(b / 2^k) % 2) n++; return n }
    END {
      best = -1
      for (c = 0; c < 31; c++) {
        if (!((c, 0) in f) || !((c, 255) in f) || !((c + 1, 0) in f) || !((c + 1, 255) in f)) continue
        holds = (f[c, 0] <= 1e9 && f[c, 255] >= 1e9) || (f[c + 1, 0] <= 1e9 && f[c + 1, 255] >= 1e9)
        if (!holds) continue
        b = toggled(c, c + 1)
        d = (f[c, 255] + f[c + 1, 0]) / 2 - 1e9; if (d < 0) d = -d
        if (best < 0 || b > bestb || (b == bestb && d < bestd)) { best = c; bestb = b; bestd = d } }
      if (best < 0) exit 1
      print best, best + 1 }' "$1"
}

# The band whose fine range puts 1.0 GHz nearest its middle, from a table of
# 'coarse fine freq_hz' lines; prints 'coarse middle_hz'
middle_band() {
  awk '!/^#/ { f[$1, $2] = $3 }
    END {
      best = -1
      for (c = 0; c < 32; c++) {
        if (!((c, 0) in f) || !((c, 255) in f)) continue
        low = f[c, 0]; high = f[c, 255]
        if (low <= 1e9 && high >= 1e9) {
          d = (1e9 - low) / (high - low) - 0.5; if (d < 0) d = -d
          if (best < 0 || d < bestd) { best = c; bestd = d } } }
      if (best < 0) exit 1
      printf "%d %.4e\n", best, (f[best, 0] + f[best, 255]) / 2 }' "$1"
}

# usage: source benches/dco.sh; dco_coarse_settle FOLDER [TABLE]  (prints coarse_settle_ns)
# Without a table of 'coarse fine freq_hz' lines it maps the bands around 1.0 GHz first.
dco_coarse_settle() {
  local folder=$1 table=${2:-} from to estimate strobe=0
  mkdir -p "$folder"
  [[ -n $table ]] && table=$(realpath "$table")
  (
    cd "$folder"
    if [[ -z $table ]]; then
      coarse_map coarse_map "$SIGNOFF_TEMP" 0 8 16 24 31 > coarse_map.txt
      local centre c pairs=()
      centre=$(awk '$2 == 0' coarse_map.txt | coarse_near 1e9 /dev/stdin)
      for (( c = centre - 3; c <= centre + 2; c++ )); do
        (( c >= 0 && c <= 31 )) && pairs+=("$c 0" "$c 255")
      done
      code_map=coarse_map.txt measure_codes coarse_bands "$SIGNOFF_TEMP" "${pairs[@]}" > coarse_bands.txt
      table=coarse_bands.txt
    fi
    read -r from to < <(coarse_change "$table") || { echo "no band change near 1.0 GHz in $table" >&2; exit 1; }
    estimate=$(awk -v c=$to '$1 == c && $2 == 0 { l = $3 } $1 == c && $2 == 255 { h = $3 } END { printf "%.4e", (l + h) / 2 }' "$table")
    # With byp the record runs 320 cycles past the strobe. Without it 160 cycles
    # cover a DCO that settles at once, and a record whose tail still moves is
    # run again at the length with byp.
    local cycles=160
    dco_has_byp && { strobe=160e-9; cycles=480; }
    if ! step_settle coarse_settle $from 128 $to 128 $cycles $estimate $strobe > coarse_settle.txt 2> coarse_settle.err; then
      grep -q 'last quarter' coarse_settle.err && (( cycles < 480 )) || { cat coarse_settle.err >&2; exit 1; }
      step_settle coarse_settle $from 128 $to 128 480 $estimate $strobe > coarse_settle.txt || exit 1
    fi
    echo "$from $to" > coarse_settle_change.txt
    awk -F ' = ' '$1 == "settle_ns" { print "coarse_settle_ns = " $2 }' coarse_settle.txt
  )
}

# usage: source benches/dco.sh; dco_enable_settle FOLDER COARSE ESTIMATE_HZ  (prints enable_settle_ns)
# The DCO starts from en at COARSE and fine 128 with the strobe that the
# controller gives a wake or cold start, and the record ends a few cycles after
# the strobe, which is where the 1 % must be met. The model bench tables
# enable_settle.freq for its starts.
enable_strobe=640e-9
enable_cycles=640
dco_enable_settle() {
  local folder=$1 coarse=$2 estimate=$3 strobe=0
  mkdir -p "$folder"
  (
    cd "$folder"
    dco_has_byp && strobe=$enable_strobe
    step_settle enable_settle off off $coarse 128 $enable_cycles $estimate $strobe > enable_settle.txt || exit 1
    awk -F ' = ' '$1 == "settle_ns" { print "enable_settle_ns = " $2 }' enable_settle.txt
  )
}

# temperature and supply of corner $1 in the first of the TOML files after it that names it
corner_conditions() {
  awk -v want="$1" '
    function close_block() {
      if (block && name == want && temp != "" && supply != "") { print temp, supply; found = 1; exit } }
    /^[ \t]*\[/ { close_block(); block = ($0 ~ /^[ \t]*\[\[corner\]\]/); name = temp = supply = ""; next }
    block && $1 == "name" { value = $0; sub(/^[^=]*=[ \t]*"/, "", value); sub(/".*/, "", value); name = value }
    block && $1 == "temp" { value = $0; sub(/^[^=]*=[ \t]*/, "", value); sub(/[ \t#].*/, "", value); temp = value }
    block && $1 == "vdd" { value = $0; sub(/^[^=]*=[ \t]*/, "", value); sub(/[ \t#].*/, "", value); supply = value }
    END { if (!found) close_block() }' "${@:2}"
}

# the helpers of the other benches reuse the functions above
[[ "${BASH_SOURCE[0]}" != "$0" ]] && return 0

source "$root/benches/corner_deck.sh"

mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"

table=bands.txt

# A row with its own temperature or supply brings the bench back at the corner's
# process under other conditions. The only such row judges f_max, so that run
# measures the top code alone. A corner found in no configuration runs the whole bench.
read -r own_temp own_vdd < <(corner_conditions "$SIGNOFF_CORNER" "$root/signoff/whelk.limits.toml" "$root"/signoff/*/*.toml) || true
if [[ -z ${own_temp:-} ]]; then
  echo "corner $SIGNOFF_CORNER is in no configuration under signoff/, so the whole bench runs" >&2
elif [[ -z $sample_run ]] && awk -v t=$SIGNOFF_TEMP -v v=$vdd -v ot=$own_temp -v ov=$own_vdd \
    'BEGIN { exit !(t != ot || v != ov) }'; then
  measure_codes top "$SIGNOFF_TEMP" "31 255" > top.txt
  awk '$1 == 31 && $2 == 255 { printf "f_max_mhz = %.6g\n", $3 / 1e6; found = 1 } END { exit !found }' top.txt
  echo "$SIGNOFF_TEMP C and $vdd V are not the corner's own, so only the top code was measured" >&2
  cpu_minutes
  exit 0
fi

if [[ -n $sample_run ]]; then
  # A mismatch sample feeds only the overlap row. A map of coarse 0, 8 and 16
  # (and 24 and 31 when 16 still starts below 1.0 GHz) places its own seams.
  # The sweep takes the top of the last band estimated below 0.5 GHz, the bands
  # above it, and the bottom of the first band estimated above 1.0 GHz, or the
  # whole of band 0 or 31 when no band lies beyond that end. When the tool finds
  # an end of the table inside the counted range, the table grows by a band there.
  coarse_map map "$SIGNOFF_TEMP" 0 8 16 > map.txt
  if awk '$1 == 16 && $2 == 0 && $3 < 1.02e9 { found = 1 } END { exit !found }' map.txt; then
    coarse_map map_high "$SIGNOFF_TEMP" 24 31 >> map.txt
  fi
  read -r low high < <(
    for (( c = 0; c <= 31; c++ )); do
      echo "$c $(map_estimate $c 0 map.txt) $(map_estimate $c 255 map.txt)"
    done | awk '
      { bottom[$1] = $2; top[$1] = $3 }
      END {
        low = -1; for (c = 0; c <= 31; c++) if (top[c] < 0.495e9) low = c
        high = 32; for (c = 31; c > low; c--) if (bottom[c] > 1.005e9) high = c
        print low, high }')
  code_map=map.txt
  : > sweep.txt
  have() { awk -v c=$1 -v f=$2 '$1 == c && $2 == f { found = 1 } END { exit !found }' sweep.txt; }
  for round in 1 2 3 4 5 6; do
    pairs=()
    (( low < 0 )) || have $low 255 || pairs+=("$low 255")
    for (( c = low + 1; c < high; c++ )); do
      have $c 0 || pairs+=("$c 0")
      have $c 255 || pairs+=("$c 255")
    done
    (( high > 31 )) || have $high 0 || pairs+=("$high 0")
    if (( ${#pairs[@]} )); then
      measure_codes sweep_$round "$SIGNOFF_TEMP" "${pairs[@]}" >> sweep.txt
    fi
    { echo "# coarse fine freq_hz ($SIGNOFF_CORNER, $vdd V, $SIGNOFF_TEMP C, sample $SIGNOFF_SEED)"; sort -n -k1 -k2 sweep.txt; } > $table
    if "$measure" overlap $table --bands seams > overlap.txt 2> overlap.err; then
      grep -E '^(band_overlap_min|worst_band) = ' overlap.txt
      cpu_minutes
      exit 0
    fi
    grew=0
    if grep -q 'not below 0.5 GHz' overlap.err && (( low >= 0 )); then low=$(( low - 1 )); grew=1; fi
    if grep -q 'not above 1.0 GHz' overlap.err && (( high <= 31 )); then high=$(( high + 1 )); grew=1; fi
    (( grew )) || { cat overlap.err >&2; exit 1; }
  done
  echo "the seam table did not close after six rounds" >&2
  exit 1
fi

# Nominal: a map of five codes, then every band at fine 0 and 255
point_jobs=$jobs
coarse_map map "$SIGNOFF_TEMP" 0 8 16 24 31 > map.txt
pairs=()
for (( c = 0; c <= 31; c++ )); do pairs+=("$c 0" "$c 255"); done
code_map=map.txt measure_codes sweep "$SIGNOFF_TEMP" "${pairs[@]}" > sweep.txt
echo "# coarse fine freq_hz ($SIGNOFF_CORNER, $vdd V, $SIGNOFF_TEMP C)" > $table
cat sweep.txt >> $table
"$measure" overlap $table

# fixed code for the drift and the fine settling, at fine 128 of the middle band
middle=$(middle_band $table) || { echo "no coarse band reaches 1.0 GHz, drift not measured" >&2; exit 1; }
read -r drift_coarse band_middle <<< "$middle"

# Drift: the fixed code at the corner's temperature and 10 C either side, each
# from its own operating point over eight periods, since the drift is a small
# difference of three frequencies
read -r temp_low temp_high < <(awk -v t=$SIGNOFF_TEMP 'BEGIN {
  low = t - 10; high = t + 10; if (low < -40) low = -40; if (high > 125) high = 125
  print low, high }')
for k in 0 1 2; do
  temp=$(echo $temp_low $SIGNOFF_TEMP $temp_high | awk -v k=$k '{ print $(k + 1) }')
  echo "drift_$k $drift_coarse 128 $temp $band_middle 1.1 $aim_steps"
done | measured_periods=8 point_vectors="i(vdd)" measure_points drift > drift.freq
read -r f0 f1 f2 < <(awk '{ f[$1] = $2 } END { print f["drift_0"], f["drift_1"], f["drift_2"] }' drift.freq)
awk -v t0=$temp_low -v t1=$SIGNOFF_TEMP -v t2=$temp_high -v f0=$f0 -v f1=$f1 -v f2=$f2 '
  BEGIN {
    worst = 0
    if (t1 > t0) { d = (f1 - f0) / f1 / (t1 - t0) * 100; if (d * d > worst * worst) worst = d }
    if (t2 > t1) { d = (f2 - f1) / f1 / (t2 - t1) * 100; if (d * d > worst * worst) worst = d }
    printf "drift_freq_mhz = %.3f\n", f1 / 1e6
    printf "drift_pct_per_k = %.5f\n", worst }'
echo "drift_coarse = $drift_coarse"

# power over the measured periods at the corner's temperature
read -r power_from power_to < <(rising_edges drift_1.dat | awk 'NR == 2 { a = $1 } NR == 10 { b = $1 } END { print a, b }')
"$measure" power drift_1.dat --vdd $vdd --from $power_from --to $power_to | awk -F ' = ' '{ printf "power_mw = %.4f\n", $2 }'

# Fine settling: 64 to 191 toggles every fine bit, as the major carry does
step_settle fine_settle $drift_coarse 64 $drift_coarse 191 64 $band_middle 0 > fine_settle.txt
awk -F ' = ' '$1 == "settle_ns" { print "fine_settle_ns = " $2 }' fine_settle.txt

# The coarse step and the start from en run once a corner, in the model bench,
# which needs their records, and their rows read its figures.
cpu_minutes
