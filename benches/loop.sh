#!/usr/bin/env bash
# whelk loop at one corner: settling run on the behavioural DCO and divider, then ten cycles on transistors
# usage: loop.sh [ci|setup|full]
set -euo pipefail

fail() {
  echo "loop: $*" >&2
  exit 1
}

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER PDK_ROOT; do
  [[ -n "${!name:-}" ]] || fail "$name is not set"
done

mode=${1:-ci}
[[ $mode == ci || $mode == setup || $mode == full ]] || fail "unknown mode '$mode'"

root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
run_dir=$(realpath "$SIGNOFF_DIR")
vdd=$SIGNOFF_VDD
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")
measure=$root/build/bin/whelk_measure
design=$root/build/bin/whelk_loop_design
model=$root/build/bin/whelk_model
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
deck=$root/benches/loop_deck.sp

ratio=10
target_hz=1e9
period=1e-8
step_ps=300         # start error of the settling run
check_cycles=10     # transistor run after its first compared edges
check_steps=2       # start error of the transistor run, in measured TDC steps
full_cycles=200     # whole transistor loop after its first compared edges
ref_delay=1e-9

# The controller restores its entry and wakes on a 4 GHz reference up to edge
# 97, which releases the divider after the start's settling wait, and runs at
# 100 MHz after it. The controller counts cycles, so its waits are unchanged,
# while a transistor run spends 24 ns instead of 97 ns before the release.
# The release edge has the slow edges' ramp, because the natural phase is
# taken from it and applied to a slow edge, and the buffered crossing of a
# 30 ps ramp comes about 50 ps earlier.
fast_edges=98
fast_period=0.25e-9
fast_ramp=30e-12
release_edge=97

# Settling run: the start error settles for step_cycles, then the reference
# is modulated by a sine below half a TDC step, compared over whole periods
# after a lead-in.
step_cycles=64
modulation_period=16
modulation_lead=16
modulation_periods=3
modulation_steps=0.35
settle_cycles=$((step_cycles + modulation_lead + modulation_period * modulation_periods))

for file in "$header" "$netlist" "$deck" "$stdcells" benches/loop_top.sv benches/dco_codes.sh \
    benches/standin_oscdiv.sp benches/settle_analog.sp circuits/whelk_analog.sp benches/tdc.sp benches/corner_deck.sh; do
  [[ -f "$file" ]] || fail "missing file $file"
done
[[ -x "$measure" ]] || fail "whelk_measure not built at $measure (build model/ first)"
[[ -x "$design" ]] || fail "whelk_loop_design not built at $design (build model/ first)"
[[ -x "$model" ]] || fail "whelk_model not built at $model (build model/ first)"
command -v iverilog > /dev/null || fail "iverilog not found"
command -v ngspice > /dev/null || fail "ngspice not found"

# The whole transistor loop outside CI takes this corner's header and netlist
# from a short signoff run in setup mode, because its run is longer than any
# bench time-out.
if [[ $mode == setup ]]; then
  grep -q '^\.subckt' "$netlist" || fail "no subcircuit in $netlist"
  {
    printf 'export SIGNOFF_HEADER=%q SIGNOFF_NETLIST=%q\n' "$header" "$netlist"
    printf 'export SIGNOFF_VDD=%q SIGNOFF_TEMP=%q SIGNOFF_CORNER=%q\n' "$SIGNOFF_VDD" "$SIGNOFF_TEMP" "$SIGNOFF_CORNER"
    printf 'export SPICE_USERINIT_DIR=%q\n' "${SPICE_USERINIT_DIR:-}"
  } > "$run_dir/corner.env"
  echo "setup_cells = $(grep -c '^\.subckt' "$netlist")"
  exit 0
fi

source "$root/benches/corner_deck.sh"

# CPU time of the bench and every process it waited for, printed on every exit
# times goes to a file because in a pipe it would run in a fresh subshell and
# read zero. The figure goes to the bench's own stdout, kept as fd 3, since an
# exit can come inside a redirected block.
exec 3>&1
cpu_minutes() {
  times > "$run_dir/times.txt"
  awk '{ for (i = 1; i <= NF; i++) { split($i, part, /[ms]/); total += 60 * part[1] + part[2] } }
    END { printf "cpu_minutes = %.1f\n", total / 60 }' "$run_dir/times.txt" >&3
}
trap cpu_minutes EXIT

# controller for one run: folder, then NAME=VALUE parameters of loop_top
compile() {
  local folder=$1 parameter
  shift
  local options=()
  for parameter in "$@"; do options+=(-P "loop_top.$parameter"); done
  iverilog -g2012 -y "$root/rtl" -Y .sv "${options[@]}" -o "$folder/loop_top.vvp" \
    "$root/benches/loop_top.sv" > "$folder/iverilog.log" 2>&1 \
    || fail "iverilog failed, see $folder/iverilog.log"
}

# Reference source of one run: folder, release edge, shift of every edge after
# it, edge count, then the first modulated edge and the peak modulation (s).
# It writes the source to reference.inc and prints the start of the first
# shifted edge, just ahead of its buffered crossing.
reference() {
  local folder=$1 release=$2 shift=$3 edges=$4 modulated=${5:--1} amplitude=${6:-0}
  awk -v delay=$ref_delay -v fast=$fast_edges -v fast_period=$fast_period -v fast_ramp=$fast_ramp -v period=$period -v vdd="$vdd" \
      -v release="$release" -v shift="$shift" -v edges="$edges" -v modulated="$modulated" \
      -v amplitude="$amplitude" -v cycles=$modulation_period -v out="$folder/reference.inc" 'BEGIN {
    pi = atan2(0, -1)
    printf "vref ref_source 0 PWL(0 0" > out
    last = 0
    for (n = 0; n < edges; n++) {
      if (n < fast - 1) { t = delay + n * fast_period; ramp = fast_ramp; high = fast_period / 2 - ramp }
      else { t = delay + (fast - 1) * fast_period + (n - fast + 1) * period; ramp = 100e-12; high = period / 2 - ramp }
      if (n > release) t += shift
      if (modulated >= 0 && n >= modulated) t += amplitude * sin(2 * pi * (n - modulated) / cycles)
      if (t <= last) exit 1
      printf "\n+ %.15g 0 %.15g %s %.15g %s %.15g 0", t, t + ramp, vdd, t + ramp + high, vdd, t + 2 * ramp + high > out
      last = t + 2 * ramp + high
      if (n == release + 1) at = t
    }
    printf ")\n" > out
    printf "%.15g\n", at
  }' || fail "reference edges out of order in $folder"
}

# one ngspice run of the deck: folder, analog top, then .param lines
simulate() {
  local folder=$1 top=$2
  shift 2
  [[ -s "$folder/reference.inc" ]] || fail "no reference source in $folder"
  {
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$stdcells\""
    echo ".include \"$root/circuits/whelk_analog.sp\""
    echo ".include \"$root/benches/settle_analog.sp\""
    echo ".include \"$root/benches/standin_oscdiv.sp\""
    echo ".include \"$folder/reference.inc\""
    printf '.param %s\n' "$@"
    # A run on transistors starts near lock, so the DCO is enabled from the
    # operating point, with one ring node started low, and its DACs have settled
    # before the release. d_cosim outputs are low at the operating point, so the
    # controller's enable can't do this. For the same reason the coarse pins are
    # held at the preset band for the operating point only, so that the coarse
    # filter starts charged there: it takes microseconds without the bypass, and
    # the controller's strobe lasts only 64 ns on the fast reference. Since the
    # DCO never stops here, the strobes of the controller's restore and restart,
    # which recharge filters that a real start finds at the rails, are held off
    # too: they would pass the reset band's current to the charged filter for
    # the 64 ns and leave it about 5 mV off, and no band changes after the release.
    if [[ $top == whelk_analog ]]; then
      local bit level
      echo "vdco_en dco_en_source 0 {vdd}"
      echo "xbuf_en en dco_en_source vddd 0 sg13g2_buf_1"
      echo "vbyp_hold byp_source 0 0"
      echo "xbuf_byp byp byp_source vddd 0 sg13g2_buf_1"
      # The TDC is held on for the same reason. With its enable low at the
      # operating point, the whole top found none at ff and -40 C.
      echo "vtdc_en tdc_en_source 0 {vdd}"
      echo "xbuf_tdc_en tdc_en tdc_en_source vddd 0 sg13g2_buf_1"
      echo ".ic v(xana.xdco.ra)=0"
      cat "$filter_nodesets"
      for bit in 0 1 2 3 4; do
        level=0
        (( coarse >> bit & 1 )) && level=$vdd
        echo ".ic v(c$bit)=$level"
      done
    else
      # The stand-in does not read byp, so its pin is held through 50 ohm
      # rather than driven by a kit buffer that would only load the wire.
      echo "xbuf_en en en_x vddd 0 sg13g2_buf_1"
      echo "xbuf_tdc_en tdc_en tdc_en_x vddd 0 sg13g2_buf_1"
      echo "vbyp_hold byp_source 0 0"
      echo "rbyp_source byp_source byp 50"
    fi
    echo "xana vdda 0 ref bias_en en byp tdc_en run c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 r0 r1 r2 r3 dth0 dth1 dth2 gate"
    echo "+ div sign q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 clk_out $top"
  } > "$folder/loop_setup.inc"
  rm -f "$folder/loop_wave.txt"
  (cd "$folder" && ngspice -b "$deck" > ngspice.log 2>&1) || fail "ngspice failed in $folder, see ngspice.log"
  if grep -v "in Icarus Shim VPI" "$folder/ngspice.log" \
      | grep -E -m 3 "^ *(Error|ERROR|Fatal|FATAL)|error:|Timestep too small|simulation\(s\) aborted|no such command|Unable to open|Undefined parameter|Too (few|many) parameters|unknown subckt" \
      > "$folder/problems.txt"; then
    fail "ngspice reported problems in $folder: $(head -1 "$folder/problems.txt")"
  fi

  # A rejected time step can leave Icarus a few picoseconds ahead of ngspice. It then
  # applies the inputs of that step late by the difference, which the controller
  # tolerates up to a small part of its half-period capture margin, so cap it.
  awk -F '[(>)]' '/time reversal .* in Icarus Shim VPI/ { gap = $2 - $3; if (gap > worst) worst = gap }
    END { exit !(worst <= 50e-12) }' <(sed 's/->/>/' "$folder/ngspice.log") \
    || fail "Icarus ran more than 50 ps ahead of ngspice in $folder, see ngspice.log"
  [[ -s "$folder/loop_wave.txt" ]] || fail "ngspice wrote no waveform in $folder"
}

# rising crossings of a column through vdd/2, one time a line
rises() {
  awk -v column="$2" -v level="$(calc "print $vdd / 2")" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == column) c = i; if (!c) exit 2; next }
    { if (NR > 2 && last < level && $c >= level) printf "%.15g\n", time + (level - last) * ($1 - time) / ($c - last)
      time = $1; last = $c }' "$1" || fail "no column $2 in $1"
}

# Natural phase of the first divided edge of a pre-run. The release edge is the
# last reference edge before run rises, and the edge a period later is the
# first one compared.
natural_phase() {
  local folder=$1
  rises "$folder/loop_wave.txt" "v(ref)" > "$folder/ref_edges.txt"
  rises "$folder/loop_wave.txt" "v(run)" > "$folder/run_edges.txt"
  rises "$folder/loop_wave.txt" "v(div)" > "$folder/div_edges.txt"
  [[ -s "$folder/run_edges.txt" ]] || fail "the divider was never released in $folder"
  [[ -s "$folder/div_edges.txt" ]] || fail "no divided edge in $folder"
  local release natural
  read -r release natural < <(awk -v run="$(head -1 "$folder/run_edges.txt")" -v div="$(head -1 "$folder/div_edges.txt")" -v T=$period '
    { edge[NR - 1] = $1 }
    END {
      for (i = 0; i < NR && edge[i] < run; i++) released = i
      if (released == "") exit 1
      printf "%d %.15g\n", released, div - edge[released] - T
    }' "$folder/ref_edges.txt") || fail "no reference edge before the release in $folder"
  (( release == release_edge )) || fail "the divider was released after reference edge $release in $folder, not $release_edge"
  calc "exit !($natural > -4e-9 && $natural < 4e-9)" || fail "first divided edge $natural s from its reference edge in $folder"
  echo "$natural"
}

# Reference of a run placed so that the first compared edges sit the given
# error apart (positive: divided clock late): folder, natural phase, error,
# cycles after the first compared edge, then the modulation. Prints the start
# of the first compared edge and the stop time.
placement() {
  local folder=$1 natural=$2 error=$3 cycles=$4 modulated=${5:--1} amplitude=${6:-0} shift step_at
  shift=$(calc "printf \"%.15g\", $natural - $error")
  step_at=$(reference "$folder" $release_edge "$shift" $((release_edge + cycles + 4)) "$modulated" "$amplitude") || exit 1
  echo "$step_at $(calc "printf \"%.15g\", $step_at + 1.5e-9 + $cycles * $period")"
}

# pre-run reference: no shift, stopped by the deck at the first divided edge
prerun_reference() {
  local step_at
  step_at=$(reference "$1" $release_edge 0 $((release_edge + 4))) || exit 1
  calc "printf \"%.15g\", $step_at + 2 * $period"
}

# codes for the target at this corner, and the band's fine points for the stand-in
# One deck at a time, so that the bench keeps to one core.
mkdir -p "$run_dir/codes"
SIGNOFF_DIR=$run_dir/codes DCO_JOBS=1 bash benches/dco_codes.sh "$target_hz" > "$run_dir/codes/codes.log" 2>&1 \
  || fail "benches/dco_codes.sh failed, see $run_dir/codes/codes.log"
coarse=$(figure "$run_dir/codes/codes.log" coarse)
fine=$(figure "$run_dir/codes/codes.log" fine)
kdco=$(figure "$run_dir/codes/codes.log" kdco_hz_per_code)
(( fine > 0 && fine < 255 )) || fail "fine code $fine for the target is at a rail"
band_point() {
  awk -v c="$coarse" -v f="$2" '$1 == c && $2 == f { print $3; found = 1 } END { exit !found }' "$1" \
    || fail "no frequency at coarse $coarse fine $2 in $1"
}
freq_low=$(band_point "$run_dir/codes/bands.txt" 0)
freq_high=$(band_point "$run_dir/codes/bands.txt" 255)
freq_mid=$(band_point "$run_dir/codes/check.txt" "$fine")

# band step at fine 0, from the neighbouring bands
read -r band_step < <(awk -v c="$coarse" '$2 == 0 { f[$1] = $3 } END {
  n = 0; s = 0
  if ((c - 1) in f) { s += f[c] - f[c - 1]; n++ }
  if ((c + 1) in f) { s += f[c + 1] - f[c]; n++ }
  if (n == 0) exit 1
  print s / n }' "$run_dir/codes/bands.txt") || fail "no neighbouring band in $run_dir/codes/bands.txt"

# TDC of this corner: the step restored as r, the modulation depth and the
# loop model's table. The deck's runs that only feed the tdc bench's own rows
# are switched off.
run_deck benches/tdc.sp "$run_dir/tdc" 's/^\.param full = 1$/.param full = 0/'
tdc_step_ps=$(figure "$run_dir/tdc/figures.txt" step_ps)
calc "exit !($tdc_step_ps > 5 && $tdc_step_ps < 100)" || fail "TDC step of $tdc_step_ps ps from the tdc deck"
tdc_step_s=$(calc "printf \"%.6g\", $tdc_step_ps * 1e-12")

# calibration presets in the encodings of the gain normalization
# c: divided edges per fine code at N = 5 over 512 reference cycles, UQ1.15
# r: TDC step over the reference period, UQ0.20
# spacing: fine codes per band
c_preset=$(calc "printf \"%d\", $kdco * 512e-8 / 5 * 32768 + 0.5")
r_preset=$(calc "printf \"%d\", $tdc_step_s / $period * 1048576 + 0.5")
spacing_preset=$(calc "printf \"%d\", $band_step / $kdco + 0.5")
(( c_preset > 0 && c_preset < 65536 )) || fail "DCO gain $kdco Hz per code is outside the C_PRESET encoding"
(( spacing_preset > 0 && spacing_preset < 512 )) || fail "band spacing of $spacing_preset codes is outside its register"
acc_preset=$((fine << 20))

# Gains as the normalization gives them, from the design tool that its unit bench
# is checked against, so the runs spend no reference cycles normalizing.
"$design" --gains "$r_preset" "$c_preset" "$ratio" > "$run_dir/gains.txt" 2>&1 || fail "whelk_loop_design --gains failed"
kp_preset=$(figure "$run_dir/gains.txt" kp_code)
ki_preset=$(figure "$run_dir/gains.txt" ki_code)
[[ $(figure "$run_dir/gains.txt" cal_fail) == 0 ]] || fail "the calibration presets are outside the normalization's range"

echo "tdc_step_ps = $tdc_step_ps"
echo "coarse_preset = $coarse"
echo "fine_preset = $fine"
echo "kdco_hz_per_code = $kdco"
echo "c_preset = $c_preset"
echo "r_preset = $r_preset"
echo "spacing_preset = $spacing_preset"
echo "kp_preset = $kp_preset"
echo "ki_preset = $ki_preset"

# what the controller restores before its wake in the pre-runs, the settling run and the whole loop
saved=(R_CAL="$r_preset" C_CAL="$c_preset" SPACING="$spacing_preset")
preset=("${saved[@]}" COARSE="$coarse" ACC="$acc_preset" KP="$kp_preset" KI="$ki_preset")

# Filter nodes of the DCO for the transistor runs' operating point
# The coarse and fine filters hang on 1 Mohm, so gmin stepping holds them far
# from their voltages until gmin is below a microsiemens. At ff the whole deck
# then found no operating point, while the bias and DCO alone converge. Their
# own operating point at the preset band and fine 0 (the codes that the loop
# deck holds at its operating point) gives the nodesets.
dco_filter_op() {
  local folder=$run_dir/dco_op pin level nodes node
  mkdir -p "$folder"
  nodes=$(awk 'tolower($1) == ".subckt" { inside = tolower($2) == "dco"; next }
    tolower($1) ~ /^\.ends/ { inside = 0 }
    inside && tolower($4) == "cap_cmim" {
      for (i = 2; i <= 3; i++) if ($i != "vss" && $i != "vdd" && !($i in seen)) { seen[$i] = 1; print $i } }' "$netlist")
  [[ -n $nodes ]] || fail "no filter capacitor in the dco of $netlist"
  {
    echo "* bias and dco at the preset band"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".option klu"
    echo "vdd vdd 0 $vdd"
    for pin in bias_en en byp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7; do
      level=0
      case $pin in
        bias_en | en) level=$vdd ;;
        c?) (( coarse >> ${pin#c} & 1 )) && level=$vdd ;;
      esac
      echo "v$pin s_$pin 0 $level"
      echo "r$pin s_$pin $pin 50"
    done
    echo "xbias vdd 0 bias_en nbias bias"
    echo "xdco vdd 0 nbias en byp c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7 out dco"
    echo "cload out 0 20f"
    echo ".control"
    echo "op"
    for node in $nodes; do echo "print v(xdco.$node)"; done
    echo ".endc"
    echo ".end"
  } > "$folder/deck.sp"
  (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1) || fail "ngspice failed in $folder, see ngspice.log"
  for node in $nodes; do
    awk -v name="v(xdco.$node)" 'tolower($1) == name && $2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { value = $3 }
      END { if (value == "") exit 1; printf ".nodeset v(xana.xdco.%s)=%s\n", substr(name, 8, length(name) - 8), value }' \
      "$folder/ngspice.log" || fail "no operating point of $node in $folder/ngspice.log"
  done > "$folder/nodesets.inc"
}
filter_nodesets=$run_dir/dco_op/nodesets.inc
dco_filter_op

# Transistor runs start the bias and the DCO from the operating point, so the
# DACs have settled when the divider is released.
full_run=(full=1 tmax=20p rst_release=0.5n bias_release=0)
# transistor pre-run of a controller entry up to its first divided edge:
# folder, then the compile settings of the entry
transistor_prerun() {
  local folder=$1 stop
  shift
  mkdir -p "$folder"
  compile "$folder" "$@"
  stop=$(prerun_reference "$folder")
  simulate "$folder" whelk_analog "${full_run[@]}" prerun=1 tstop="$stop"
}

# Preset point: the DCO and divider in the loop's own wiring at the preset
# codes, every pin held from the operating point through a kit buffer and run
# raised at 2 ns. It gives the DCO frequency between the release and the first
# divided edge and the divider delay, without the restore of a controller run.
preset_point() {
  local folder=$1 ports port level net line=""
  mkdir -p "$folder"
  ports=$(awk 'tolower($1) == ".subckt" && tolower($2) == "whelk_analog" { inside = 1; for (i = 3; i <= NF; i++) print $i; next }
    inside && $1 == "+" { for (i = 2; i <= NF; i++) print $i; next }
    inside { exit }' "$root/circuits/whelk_analog.sp")
  [[ -n $ports ]] || fail "no whelk_analog subcircuit in circuits/whelk_analog.sp"
  {
    echo "* preset point of the loop's DCO and divider"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo ".include \"$stdcells\""
    echo ".include \"$root/circuits/whelk_analog.sp\""
    # a shunt far above every node's own impedance, as in the loop deck
    echo ".options method=trap klu rshunt=1e12"
    echo "vanalog vdda 0 $vdd"
    echo "vdigital vddd 0 $vdd"
    echo "vref ref_source 0 0"
    echo "rref_source ref_source ref_in 50"
    echo "xbuf_ref ref ref_in vddd 0 sg13g2_buf_1"
    echo "vrun run_source 0 PWL(0 0 2n 0 2.1n $vdd)"
    echo "xbuf_run run run_source vddd 0 sg13g2_buf_1"
    for port in $ports; do
      level=""
      net=$port
      case $port in
        vdd) net=vdda ;;
        vss) net=0 ;;
        ref | run | div | sign | q[0-9] | q1[0-5] | clk_out) ;;
        bias_en | en | tdc_en) level=$vdd ;;
        byp | gate | dth[0-2]) level=0 ;;
        c[0-4]) level=0; (( coarse >> ${port#c} & 1 )) && level=$vdd ;;
        f[0-7]) level=0; (( fine >> ${port#f} & 1 )) && level=$vdd ;;
        r[0-3]) level=0; (( ratio >> ${port#r} & 1 )) && level=$vdd ;;
        *) fail "no drive for the whelk_analog port $port in the preset point" ;;
      esac
      if [[ -n $level ]]; then
        echo "v$port ${port}_source 0 $level"
        echo "xbuf_$port $port ${port}_source vddd 0 sg13g2_buf_1"
      fi
      line+=" $net"
    done
    echo "cclock_tree clk_out 0 200f"
    echo ".ic v(xana.xdco.ra)=0"
    cat "$filter_nodesets"
    echo "xana$line whelk_analog"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=15"
    echo "stop when v(div) > $(calc "print $vdd / 2")"
    echo "tran 10p 15n 0 20p"
    echo "wrdata point_wave.txt v(run) v(div) v(xana.dco_out)"
    echo ".endc"
    echo ".end"
  } > "$folder/deck.sp"
  (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1) || fail "ngspice failed in $folder, see ngspice.log"
  if grep -E -m 3 "^ *(Error|ERROR|Fatal|FATAL)|error:|Timestep too small|simulation\(s\) aborted|Unable to open|unknown subckt" \
      "$folder/ngspice.log" > "$folder/problems.txt"; then
    fail "ngspice reported problems in $folder: $(head -1 "$folder/problems.txt")"
  fi
  [[ -s "$folder/point_wave.txt" ]] || fail "ngspice wrote no waveform in $folder"
}

# The whole loop is placed from a pre-run of its preset entry.
if [[ $mode == full ]]; then
  tpre=$run_dir/transistor_prerun
  transistor_prerun "$tpre" "${preset[@]}"
  t_natural=$(natural_phase "$tpre")
fi

point=$run_dir/preset_point
preset_point "$point"
rises "$point/point_wave.txt" "v(run)" > "$point/run_edges.txt"
rises "$point/point_wave.txt" "v(div)" > "$point/div_edges.txt"
rises "$point/point_wave.txt" "v(xana.dco_out)" > "$point/dco_edges.txt"
[[ -s "$point/run_edges.txt" && -s "$point/div_edges.txt" ]] || fail "no release or no divided edge in $point"
read -r divider_delay loop_freq < <(awk -v run="$(head -1 "$point/run_edges.txt")" -v div="$(head -1 "$point/div_edges.txt")" '
  $1 > run && $1 < div { if (n++ == 0) first = $1; last = $1 }
  END { if (n < 5) exit 1; printf "%.4g %.7g\n", div - last, (n - 1) / (last - first) }' "$point/dco_edges.txt") \
  || fail "too few DCO edges between the release and the first divided edge in $point"
calc "exit !($divider_delay > 0 && $divider_delay < 2e-9)" || fail "divider delay $divider_delay s out of range"
echo "divider_delay_ps = $(calc "printf \"%.1f\", $divider_delay * 1e12")"
echo "loop_dco_freq_mhz = $(calc "printf \"%.3f\", $loop_freq / 1e6")"

# The DCO in the loop drives the divider and clkbuf rather than the dco bench's
# load, so the stand-in's three points are scaled to its measured frequency.
scale=$(calc "printf \"%.9g\", $loop_freq / $freq_mid")
calc "exit !($scale > 0.9 && $scale < 1.1)" || fail "DCO in the loop runs $scale times its bench frequency"
freq_low=$(calc "printf \"%.7g\", $freq_low * $scale")
freq_mid=$(calc "printf \"%.7g\", $freq_mid * $scale")
freq_high=$(calc "printf \"%.7g\", $freq_high * $scale")

# whole transistor loop: every block on transistors from the preset codes and a
# 300 ps start error, with the settling run's start, until lock has held
if [[ $mode == full ]]; then
  whole=$run_dir/full
  mkdir -p "$whole"
  compile "$whole" "${preset[@]}" TRACE=1
  placed=$(placement "$whole" "$t_natural" "${step_ps}e-12" "$full_cycles")
  read -r f_step_at f_stop <<< "$placed"
  started_at=$SECONDS
  simulate "$whole" whelk_analog "${full_run[@]}" prerun=0 tstop="$f_stop"
  echo "full_run_minutes = $(( (SECONDS - started_at + 30) / 60 ))"
  wave=$whole/loop_wave.txt
  end_time=$(tail -1 "$wave" | awk '{ print $1 }')
  "$measure" tdc "$wave" --vdd "$vdd" --from "$f_step_at" > "$whole/tdc.txt" 2> "$whole/tdc.err" \
    || fail "whelk_measure tdc failed: $(head -1 "$whole/tdc.err")"
  "$measure" phase "$wave" --vdd "$vdd" --step-at "$f_step_at" --step-ps "$step_ps" --from "$f_step_at" \
    --dump "$whole/phase_error.txt" > "$whole/phase.txt" 2> "$whole/phase.err" || true
  [[ -s "$whole/phase_error.txt" ]] || fail "no phase error dump in $whole: $(head -1 "$whole/phase.err")"
  "$measure" wander "$whole/phase_error.txt" --last 64 > "$whole/wander.txt" 2> "$whole/wander.err" \
    || fail "whelk_measure wander failed: $(head -1 "$whole/wander.err")"
  "$measure" spur "$wave" --vdd "$vdd" --fref 100e6 --from "$(calc "print $end_time - 64 * $period")" \
    --column "v(clk_out)" > "$whole/spur.txt" 2> "$whole/spur.err" || fail "whelk_measure spur failed: $(head -1 "$whole/spur.err")"
  "$measure" power "$wave" --vdd "$vdd" --from "$(calc "print $end_time - 64 * $period")" --to "$end_time" \
    --column "i(vanalog)" > "$whole/power.txt" 2> "$whole/power.err" || fail "whelk_measure power failed: $(head -1 "$whole/power.err")"

  echo "full_natural_phase_ps = $(calc "printf \"%.1f\", $t_natural * 1e12")"
  echo "full_locked = $(figure "$whole/tdc.txt" locked)"
  echo "full_k_max_last64 = $(figure "$whole/tdc.txt" k_max_last64)"
  if [[ -s $whole/phase.txt ]] && grep -q settling_ns "$whole/phase.txt"; then
    echo "full_start_error_ps = $(figure "$whole/phase.txt" initial_error_ps)"
    echo "full_settling_ns = $(figure "$whole/phase.txt" settling_ns)"
    echo "full_overshoot_pct = $(figure "$whole/phase.txt" overshoot_pct)"
  else
    echo "full settling not measured: $(head -1 "$whole/phase.err")"
  fi
  echo "full_wander_rms_ps = $(figure "$whole/wander.txt" wander_rms_ps)"
  echo "full_wander_p2p_ps = $(figure "$whole/wander.txt" wander_p2p_ps)"
  echo "full_wander_mean_ps = $(figure "$whole/wander.txt" wander_mean_ps)"
  echo "full_spur_dbc = $(figure "$whole/spur.txt" spur_dbc)"
  echo "full_analog_power_mw = $(figure "$whole/power.txt" power_mw)"
  exit 0
fi

amplitude=$(calc "printf \"%.15g\", $modulation_steps * $tdc_step_ps * 1e-12")

# settling run: transistor bias and TDC, behavioural DCO and divider fitted above
# The stand-in's steps are set by the TDC and the code changes, not by a ring,
# so the step limit is wider than in the transistor runs.
oscdiv="fine_mid=$fine freq_low=$freq_low freq_mid=$freq_mid freq_high=$freq_high ratio=$ratio delay=$divider_delay"
settle_top="settle_analog $oscdiv"
settle_run=(full=0 tmax=1n rst_release=0.5n bias_release=0)
spre=$run_dir/settle_prerun
mkdir -p "$spre"
compile "$spre" "${preset[@]}"
stop=$(prerun_reference "$spre")
simulate "$spre" "$settle_top" "${settle_run[@]}" prerun=1 tstop="$stop"
s_natural=$(natural_phase "$spre")

settle=$run_dir/settle
mkdir -p "$settle"
compile "$settle" "${preset[@]}" TRACE=1
modulated=$((release_edge + 1 + step_cycles))
placed=$(placement "$settle" "$s_natural" "${step_ps}e-12" "$settle_cycles" "$modulated" "$amplitude")
read -r s_step_at s_stop <<< "$placed"
simulate "$settle" "$settle_top" "${settle_run[@]}" prerun=0 tstop="$s_stop"
wave=$settle/loop_wave.txt

# The response to the start error is read up to the modulation.
s_modulated_at=$(calc "printf \"%.15g\", $s_step_at + ($step_cycles - 0.5) * $period")
awk -v end="$s_modulated_at" 'NR == 1 || $1 < end' "$wave" > "$settle/step_wave.txt"
"$measure" tdc "$wave" --vdd "$vdd" --from "$s_step_at" > "$settle/tdc.txt" 2> "$settle/tdc.err" \
  || fail "whelk_measure tdc failed: $(head -1 "$settle/tdc.err")"
# A response that never settles has no settling time, but its lock figure still stands.
settled=1
"$measure" phase "$settle/step_wave.txt" --vdd "$vdd" --step-at "$s_step_at" --step-ps "$step_ps" --from "$s_step_at" \
  --dump "$settle/phase_error.txt" > "$settle/phase.txt" 2> "$settle/phase.err" || settled=0
"$measure" phase "$wave" --vdd "$vdd" --step-at "$s_step_at" --step-ps "$step_ps" --from "$s_step_at" \
  --dump "$settle/phase_full.txt" > "$settle/phase_full.log" 2> "$settle/phase_full.err" || true
[[ -s "$settle/phase_full.txt" ]] || fail "no phase error dump of the whole settling run: $(head -1 "$settle/phase_full.err")"

# final controller state of the settling run
# The stand-in follows the fine code alone, so the band must not have moved.
[[ -s "$settle/ctrl_trace.txt" ]] || fail "no controller trace in $settle"
awk -v c="$coarse" '!/^#/ && NF == 11 && $10 != c { exit 1 }' "$settle/ctrl_trace.txt" \
  || fail "the controller left band $coarse in the settling run"
read -r _ _ _ s_acc s_kp s_ki s_lock _ _ s_coarse _ < <(tail -1 "$settle/ctrl_trace.txt")
[[ "$s_acc" =~ ^[0-9]+$ && "$s_kp" =~ ^[0-9]+$ && "$s_ki" =~ ^[0-9]+$ && "$s_lock" =~ ^[01]$ && "$s_coarse" =~ ^[0-9]+$ ]] \
  || fail "garbled last line in $settle/ctrl_trace.txt"

# the TDC as the loop reads it: each word against the phase error of its edge
"$measure" tdc-words "$settle/ctrl_trace.txt" --phase "$settle/phase_full.txt" \
  --dither-ps "$(figure "$run_dir/tdc/figures.txt" dither_step_ps)" --dump "$settle/words.txt" \
  > "$settle/words.log" 2> "$settle/words.err" || fail "whelk_measure tdc-words failed: $(head -1 "$settle/words.err")"

settle_locked=$(figure "$settle/tdc.txt" locked)
echo "settle_natural_phase_ps = $(calc "printf \"%.1f\", $s_natural * 1e12")"
echo "settle_locked = $settle_locked"
echo "settle_k_max_last64 = $(figure "$settle/tdc.txt" k_max_last64)"
echo "settle_fine_final = $(calc "printf \"%.3f\", $s_acc / 1048576")"
for name in k0_min_ps k0_max_ps late_k1_min_ps early_k1_max_ps sign0_max_ps sign1_min_ps; do
  echo "settle_word_$name = $(figure "$settle/words.log" "$name")"
done
if (( settled )); then
  "$measure" wander "$settle/phase_error.txt" --last 32 > "$settle/wander.txt" 2> "$settle/wander.err" \
    || fail "whelk_measure wander failed: $(head -1 "$settle/wander.err")"
  echo "settle_wander_rms_ps = $(figure "$settle/wander.txt" wander_rms_ps)"
  echo "settle_wander_p2p_ps = $(figure "$settle/wander.txt" wander_p2p_ps)"
  echo "settle_wander_mean_ps = $(figure "$settle/wander.txt" wander_mean_ps)"
  echo "start_error_ps = $(figure "$settle/phase.txt" initial_error_ps)"
  echo "settling_ns = $(figure "$settle/phase.txt" settling_ns)"
  echo "overshoot_pct = $(figure "$settle/phase.txt" overshoot_pct)"
else
  echo "settling not measured: $(head -1 "$settle/phase.err")"
fi

# transistor run: every block on transistors, ten cycles from the settled state
# The controller restores the settled entry with the output gate open, because
# ten cycles are too few for the 64-cycle lock count that opens it otherwise.
# The reference is placed so that the first divided edge lands check_steps late.
settled_entry=("${saved[@]}" COARSE="$s_coarse" ACC="$s_acc" KP="$s_kp" KI="$s_ki" GATE_OPEN=1)

# Its natural phase comes from a pre-run of the same entry. The DCO runs from
# the operating point to the release at the restored code, so its phase at the
# release moves with that code, and the preset pre-run placed the first edge of
# the transistor run about 500 ps late at tt, 25 codes below the preset.
cpre=$run_dir/transistor_placement
transistor_prerun "$cpre" "${settled_entry[@]}"
c_natural=$(natural_phase "$cpre")
echo "transistor_natural_phase_ps = $(calc "printf \"%.1f\", $c_natural * 1e12")"

check=$run_dir/transistor
mkdir -p "$check"
compile "$check" "${settled_entry[@]}" TRACE=1
check_error=$(calc "printf \"%.15g\", $check_steps * $tdc_step_s")
placed=$(placement "$check" "$c_natural" "$check_error" "$check_cycles")
read -r t_step_at t_stop <<< "$placed"
simulate "$check" whelk_analog "${full_run[@]}" prerun=0 tstop="$t_stop"
wave=$check/loop_wave.txt
end_time=$(tail -1 "$wave" | awk '{ print $1 }')

# The filter first acts on the word of the edge half a period before the first
# trace line that shows it enabled, so the correction is read from that edge.
first_active=$(awk '!/^#/ && NF == 11 && $11 == 1 { print $1; exit }' "$check/ctrl_trace.txt")
[[ -n "$first_active" ]] || fail "the filter never ran in $check"
active_from=$(calc "printf \"%.15g\", $first_active - $period / 2 - 1e-9")

"$measure" count "$wave" --vdd "$vdd" --clock "v(xana.dco_out)" --divided "v(div)" --from "$t_step_at" \
  > "$check/count.txt" 2> "$check/count.err" || fail "whelk_measure count failed: $(head -1 "$check/count.err")"
"$measure" count "$wave" --vdd "$vdd" --clock "v(clk_out)" --divided "v(div)" --from "$t_step_at" \
  > "$check/count_out.txt" 2> "$check/count_out.err" || fail "whelk_measure count failed: $(head -1 "$check/count_out.err")"
"$measure" phase "$wave" --vdd "$vdd" --step-at "$active_from" --step-ps "$(calc "print $check_error * 1e12")" \
  --from "$active_from" --dump "$check/phase_error.txt" > "$check/phase.txt" 2> "$check/phase.err" || true
[[ -s "$check/phase_error.txt" ]] || fail "no phase error dump in $check: $(head -1 "$check/phase.err")"
"$measure" correction "$check/phase_error.txt" --trace "$check/ctrl_trace.txt" --period "$period" \
  > "$check/correction.txt" 2> "$check/correction.err" || fail "whelk_measure correction failed: $(head -1 "$check/correction.err")"
"$measure" spur "$wave" --vdd "$vdd" --fref 100e6 --from "$t_step_at" --column "v(clk_out)" > "$check/spur.txt" 2> "$check/spur.err" \
  || fail "whelk_measure spur failed: $(head -1 "$check/spur.err")"
"$measure" power "$wave" --vdd "$vdd" --from "$t_step_at" --to "$end_time" --column "i(vanalog)" > "$check/power.txt" 2> "$check/power.err" \
  || fail "whelk_measure power failed: $(head -1 "$check/power.err")"

periods=$(figure "$check/count.txt" periods)
count_min=$(figure "$check/count.txt" count_min)
count_max=$(figure "$check/count.txt" count_max)
out_edges=$(figure "$check/count_out.txt" clock_edges)
correction_right=$(figure "$check/correction.txt" correction_right)
echo "transistor_start_error_ps = $(figure "$check/correction.txt" start_error_ps)"
echo "transistor_periods = $periods"
echo "transistor_count_min = $count_min"
echo "transistor_count_max = $count_max"
echo "transistor_clk_out_edges = $out_edges"
echo "transistor_correction_codes = $(figure "$check/correction.txt" correction_codes)"
echo "transistor_correction_right = $correction_right"

# locked: the settling run holds lock, and the transistors count, drive and correct right
transistor_ok=0
(( periods >= check_cycles && count_min == ratio && count_max == ratio && out_edges >= check_cycles * ratio \
  && correction_right == 1 )) && transistor_ok=1
echo "transistor_ok = $transistor_ok"
echo "locked = $(( settle_locked == 1 && transistor_ok == 1 ? 1 : 0 ))"
echo "spur_dbc = $(figure "$check/spur.txt" spur_dbc)"
echo "analog_power_mw = $(figure "$check/power.txt" power_mw)"

# Loop model of the settling run: the stand-in's band and delay, the TDC from
# this corner's tdc deck, the same restored entry, start error and modulation,
# no noise. A comparison that can't run, for example without the deck's table,
# leaves its rows out with the reason, and the figures above still stand.
if ! (
  params=$run_dir/model_params.txt
  # The model's band is the stand-in's, through the same three fine codes. The
  # other bands follow at the measured coarse step.
  {
    echo "# loop model parameters for the settling run at $SIGNOFF_CORNER, written by benches/loop.sh"
    echo "vdd_v $vdd"
    echo "temp_c $SIGNOFF_TEMP"
    echo "dco_table_vdd_v $vdd"
    echo "dco_table_temp_c $SIGNOFF_TEMP"
    echo "dco_fine_knee_code $fine"
    awk -v c="$coarse" -v low="$freq_low" -v mid="$freq_mid" -v high="$freq_high" -v step="$band_step" \
        -v scale="$scale" 'BEGIN {
      for (b = 0; b < 32; b++) {
        shift = (b - c) * step * scale
        printf "dco_fine0_mhz_%02d %.6f\n", b, (low + shift) / 1e6
        printf "dco_knee_mhz_%02d %.6f\n", b, (mid + shift) / 1e6
        printf "dco_fine255_mhz_%02d %.6f\n", b, (high + shift) / 1e6 } }'
    echo "dco_tempco_per_k 0"
    echo "dco_supply_per_v 0"
    tdc_parameters "$run_dir/tdc/figures.txt"
    echo "divider_delay_ps $(calc "printf \"%.2f\", $divider_delay * 1e12")"
    echo "divider_high_cycles 3"
    echo "dco_jitter_fs 0"
    echo "dco_flicker_corner_hz 0"
    echo "tdc_noise_fs 0"
    # The stand-in applies a new band at once and starts at its codes.
    echo "dco_coarse_tau_fast_ns 0"
    echo "dco_coarse_tau_slow_ns 0"
    echo "dco_restart_points 0"
  } > "$params"
  "$model" settle "$params" --entry "$r_preset $c_preset $spacing_preset $coarse $acc_preset $kp_preset $ki_preset" \
    --dump "$run_dir/model_settle.txt" --compare "$settle/phase_full.txt" \
    > "$run_dir/model_settle.log" 2> "$run_dir/model_settle.err" \
    || fail "whelk_model settle failed: $(head -1 "$run_dir/model_settle.err")"
  for pair in "step_cycles $step_cycles" "modulation_period_cycles $modulation_period" \
      "modulation_lead_cycles $modulation_lead" "modulation_periods $modulation_periods" \
      "modulation_depth_steps $modulation_steps"; do
    read -r name value <<< "$pair"
    calc "exit !($(figure "$run_dir/model_settle.log" "$name") == $value)" || fail "the model's $name is not $value"
  done
  echo "modulation_peak_ps = $(calc "printf \"%.2f\", $amplitude * 1e12")"
  echo "modulation_gain = $(figure "$run_dir/model_settle.log" run_modulation_gain)"
  echo "modulation_phase_deg = $(figure "$run_dir/model_settle.log" run_modulation_phase_deg)"
  echo "model_modulation_gain = $(figure "$run_dir/model_settle.log" modulation_gain)"
  echo "model_modulation_phase_deg = $(figure "$run_dir/model_settle.log" modulation_phase_deg)"
  echo "modulation_error_pct = $(figure "$run_dir/model_settle.log" modulation_error_pct)"
  echo "settling_band_ps = $(figure "$run_dir/model_settle.log" settling_band_ps)"
  echo "model_limit_cycle_pp_ps = $(figure "$run_dir/model_settle.log" limit_cycle_pp_last64_ps)"
  echo "model_limit_cycle_rms_ps = $(figure "$run_dir/model_settle.log" limit_cycle_rms_last64_ps)"
  if (( settled )); then
    m_settling=$(figure "$run_dir/model_settle.log" settling_ns)
    m_overshoot=$(figure "$run_dir/model_settle.log" overshoot_pct)
    t_settling=$(figure "$settle/phase.txt" settling_ns)
    t_overshoot=$(figure "$settle/phase.txt" overshoot_pct)
    echo "model_settling_ns = $m_settling"
    echo "model_overshoot_pct = $m_overshoot"
    echo "settling_error_pct = $(calc "d = $m_settling - $t_settling; if (d < 0) d = -d; printf \"%.1f\", 100 * d / $t_settling")"
    echo "overshoot_error_pct = $(calc "d = $m_overshoot - $t_overshoot; if (d < 0) d = -d; printf \"%.1f\", 100 * d / $t_overshoot")"
  fi
); then
  echo "model comparison not run, so its rows are left out (see the message above)"
fi
