#!/usr/bin/env bash
# whelk closed loop on transistors at one corner, locked at 1.0 GHz after a 300 ps start error
set -euo pipefail

fail() {
  echo "loop: $*" >&2
  exit 1
}

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER PDK_ROOT; do
  [[ -n "${!name:-}" ]] || fail "$name is not set"
done

root=$(pwd)
mkdir -p "$SIGNOFF_DIR"
run_dir=$(realpath "$SIGNOFF_DIR")
vdd=$SIGNOFF_VDD
header=$(realpath "$SIGNOFF_HEADER")
netlist=$(realpath "$SIGNOFF_NETLIST")
measure=$root/build/bin/whelk_measure
stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
deck=$root/benches/loop_deck.sp

ratio=10
target_hz=1e9
step_ps=300
settle_cycles=125   # 1.25 us of loop after the first compared edges
power_window=500e-9
tdc_step_s=30e-12   # design TDC step, only used for the R_PRESET encoding
rst_release=5e-9
ref_delay=1e-9
prerun_cycles=70    # limit only; the pre-run stops at the first divided edge

for file in "$header" "$netlist" "$deck" "$stdcells" benches/loop_ctrl.sv benches/dco_codes.sh circuits/whelk_analog.sp; do
  [[ -f "$file" ]] || fail "missing file $file"
done
[[ -x "$measure" ]] || fail "whelk_measure not built at $measure (build model/ first)"
command -v iverilog > /dev/null || fail "iverilog not found"
command -v ngspice > /dev/null || fail "ngspice not found"

# value of 'name = number' in a file, failing when absent
figure() {
  local value
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$1")
  [[ -n "$value" ]] || fail "no $2 in $1"
  echo "$value"
}

# codes for the target at this corner
mkdir -p "$run_dir/codes"
SIGNOFF_DIR=$run_dir/codes bash benches/dco_codes.sh "$target_hz" > "$run_dir/codes/codes.log" 2>&1 \
  || fail "benches/dco_codes.sh failed, see $run_dir/codes/codes.log"
coarse=$(figure "$run_dir/codes/codes.log" coarse)
fine=$(figure "$run_dir/codes/codes.log" fine)
kdco=$(figure "$run_dir/codes/codes.log" kdco_hz_per_code)

# calibration presets in the encodings of the gain normalization
# c: divided edges per fine code at N = 5 over 512 reference cycles, UQ0.16
# r: TDC step over the reference period, UQ0.20
c_preset=$(awk -v k="$kdco" 'BEGIN { printf "%d", k * 512e-8 / 5 * 65536 + 0.5 }')
r_preset=$(awk -v s="$tdc_step_s" 'BEGIN { printf "%d", s / 1e-8 * 1048576 + 0.5 }')
(( c_preset > 0 && c_preset < 65536 )) || fail "DCO gain $kdco Hz per code is outside the C_PRESET encoding"

compile() {
  iverilog -g2012 -y "$root/rtl" -Y .sv \
    -P loop_ctrl.COARSE_PRESET="$coarse" -P loop_ctrl.FINE_PRESET="$fine" -P loop_ctrl.RATIO="$ratio" \
    -P loop_ctrl.R_PRESET="$r_preset" -P loop_ctrl.C_PRESET="$c_preset" -P loop_ctrl.FREEZE="$2" \
    -o "$1/loop_ctrl.vvp" "$root/benches/loop_ctrl.sv" > "$1/iverilog.log" 2>&1 \
    || fail "iverilog failed, see $1/iverilog.log"
}

# one ngspice run of the deck in a folder
simulate() {
  local folder=$1
  cat > "$folder/loop_setup.inc" << EOF
.include "$header"
.include "$netlist"
.include "$root/circuits/whelk_analog.sp"
.include "$stdcells"
.param prerun=$5 ref_delay=$ref_delay ref_cycles=$2 ref_shift=$3 rst_release=$rst_release tstop=$4
EOF
  rm -f "$folder/loop_wave.txt"
  (cd "$folder" && ngspice -b "$deck" > ngspice.log 2>&1) || fail "ngspice failed in $folder, see ngspice.log"
  if grep -v "in Icarus Shim VPI" "$folder/ngspice.log" \
      | grep -E -m 3 "^ *(Error|ERROR|Fatal|FATAL)|error:|Timestep too small|simulation\(s\) aborted|no such command|Unable to open|Undefined parameter|Too (few|many) parameters" \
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
  awk -v column="$2" -v level="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == column) c = i; if (!c) exit 2; next }
    { if (NR > 2 && last < level && $c >= level) printf "%.15g\n", time + (level - last) * ($1 - time) / ($c - last)
      time = $1; last = $c }' "$1" || fail "no column $2 in $1"
}

# pre-run: natural phase of the first divided edge, filter frozen
pre=$run_dir/prerun
mkdir -p "$pre"
compile "$pre" 1
simulate "$pre" 100000 0 "$(awk -v n="$prerun_cycles" 'BEGIN { print n * 1e-8 }')" 1
rises "$pre/loop_wave.txt" "v(ref)" > "$pre/ref_edges.txt"
rises "$pre/loop_wave.txt" "v(run)" > "$pre/run_edges.txt"
rises "$pre/loop_wave.txt" "v(div)" > "$pre/div_edges.txt"
[[ -s "$pre/run_edges.txt" ]] || fail "the divider was never released in the pre-run"
[[ -s "$pre/div_edges.txt" ]] || fail "no divided edge in the pre-run"

# release edge: the last reference edge before run rises; the one a period later is compared first
read -r release_index natural_s < <(awk -v run="$(head -1 "$pre/run_edges.txt")" -v div="$(head -1 "$pre/div_edges.txt")" '
  { edge[NR - 1] = $1 }
  END {
    for (i = 0; i < NR && edge[i] < run; i++) released = i
    if (released == "") exit 1
    printf "%d %.15g\n", released, div - edge[released] - 1e-8
  }' "$pre/ref_edges.txt") || fail "no reference edge before the release in the pre-run"
awk -v p="$natural_s" 'BEGIN { exit !(p > -4e-9 && p < 4e-9) }' || fail "first divided edge $natural_s s from its reference edge"

# Every reference edge after the release moves by the shift, so the first compared edges sit step_ps apart.
ref_cycles=$((release_index + 1))
ref_shift=$(awk -v p="$natural_s" -v s="$step_ps" 'BEGIN { printf "%.15g", p - s * 1e-12 }')
# The step is timed at the start of the first shifted source edge, just ahead of its buffered crossing.
step_at=$(awk -v d="$ref_delay" -v n="$ref_cycles" -v s="$ref_shift" 'BEGIN { printf "%.15g", d + n * 1e-8 + s }')
tstop=$(awk -v t="$step_at" -v n="$settle_cycles" 'BEGIN { printf "%.15g", t + 1e-9 + n * 1e-8 }')

echo "coarse_preset = $coarse"
echo "fine_preset = $fine"
echo "kdco_hz_per_code = $kdco"
echo "c_preset = $c_preset"
echo "r_preset = $r_preset"
echo "natural_phase_ps = $(awk -v p="$natural_s" 'BEGIN { printf "%.1f", p * 1e12 }')"
echo "ref_shift_ps = $(awk -v s="$ref_shift" 'BEGIN { printf "%.1f", s * 1e12 }')"
echo "release_cycle = $release_index"

# closed loop
main=$run_dir/main
mkdir -p "$main"
compile "$main" 0
simulate "$main" "$ref_cycles" "$ref_shift" "$tstop" 0
wave=$main/loop_wave.txt

# ngspice rounds the stop time it is given, so the windows end at the last time written
end_time=$(tail -1 "$wave" | awk '{ print $1 }')
from_power=$(awk -v t="$end_time" -v w="$power_window" 'BEGIN { printf "%.15g", t - w }')

"$measure" tdc "$wave" --vdd "$vdd" --from "$step_at" > "$main/tdc.txt" 2> "$main/tdc.err" \
  || fail "whelk_measure tdc failed: $(head -1 "$main/tdc.err")"
# A response that never settles has no settling time, but the lock and power
# figures of the same run still stand, so only these two figures are left out.
settled=1
"$measure" phase "$wave" --vdd "$vdd" --step-at "$step_at" --step-ps "$step_ps" --from "$step_at" \
  --dump "$main/phase_error.txt" > "$main/phase.txt" 2> "$main/phase.err" || settled=0
"$measure" spur "$wave" --vdd "$vdd" --fref 100e6 --from "$from_power" --column "v(clk_out)" > "$main/spur.txt" 2> "$main/spur.err" \
  || fail "whelk_measure spur failed: $(head -1 "$main/spur.err")"
"$measure" power "$wave" --vdd "$vdd" --from "$from_power" --to "$end_time" --column "i(vanalog)" > "$main/power.txt" 2> "$main/power.err" \
  || fail "whelk_measure power failed: $(head -1 "$main/power.err")"

locked=$(figure "$main/tdc.txt" locked)
k_max=$(figure "$main/tdc.txt" k_max_last64)
spur=$(figure "$main/spur.txt" spur_dbc)
power=$(figure "$main/power.txt" power_mw)

echo "locked = $locked"
echo "k_max_last64 = $k_max"
if (( settled )); then
  echo "start_error_ps = $(figure "$main/phase.txt" initial_error_ps)"
  echo "settling_ns = $(figure "$main/phase.txt" settling_ns)"
  echo "overshoot_pct = $(figure "$main/phase.txt" overshoot_pct)"
else
  echo "settling not measured: $(head -1 "$main/phase.err")"
fi
echo "spur_dbc = $spur"
echo "analog_power_mw = $power"
