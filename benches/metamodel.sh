#!/usr/bin/env bash
# DCO metamodel: Latin hypercube samples in ngspice and a stepwise polynomial fit
# usage: bash benches/metamodel.sh [OUTDIR]   (OUTDIR defaults to $SIGNOFF_DIR)
set -euo pipefail

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
: "${SIGNOFF_TEMP:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"

root=$(pwd)
source "$root/benches/dco.sh"
fit_tool=$root/build/bin/whelk_fit
out=$(realpath -m "${1:-$SIGNOFF_DIR}")

samples=${METAMODEL_SAMPLES:-66}
seed=${METAMODEL_SEED:-1}
vdd_range=1.14,1.26

# Each sample gets its own time step and stop time from a frequency estimate
# made by six pilot runs, and stops soon after its third rising edge. The
# first period still carries the start of the ring and is dropped, so one
# period is measured. The margins cover the supply and temperature spread of
# the samples and the error of the estimate (within 5% at tt). A sample that
# still ends with fewer than 50 steps a cycle or too few edges fails in
# 'whelk_fit measure'.
step_margin=1.15
stop_margin=1.15
stop_periods=3.3

[[ -x $fit_tool ]] || { echo "$fit_tool is missing, run make build" >&2; exit 1; }
mkdir -p "$out"
cd "$out"

read -r temp_low temp_high < <(awk -v t=$SIGNOFF_TEMP 'BEGIN {
  low = t - 20; high = t + 20; if (low < -40) low = -40; if (high > 125) high = 125
  print low, high }')

# deck of samples read as 'name coarse fine vdd temp stop tmax' lines
# The codes are DC in every sample, so each pin is held through 50 ohm alone.
samples_deck() {
  local title=$1 name coarse fine supply temp stop tmax pin
  dco_deck_head "$title"
  echo "* enables and codes"
  held_pin bias_en $SIGNOFF_VDD
  held_pin dco_en $SIGNOFF_VDD
  for pin in c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7; do held_pin $pin 0; done
  echo
  dco_cells
  echo ".ic v(xdco.ra)=0"
  echo

  echo ".control"
  echo "set wr_singlescale"
  echo "set wr_vecnames"
  echo "option noopiter"
  while read -r name coarse fine supply temp stop tmax; do
    sample_control $name $coarse $fine $supply $temp $stop $tmax
  done
  echo ".endc"
  echo ".end"
}

# control lines of one sample: name coarse fine vdd temp stop tmax
sample_control() {
  awk -v name=$1 -v c=$2 -v f=$3 -v v=$4 -v t=$5 -v stop=$6 -v tmax=$7 'BEGIN {
    printf "alter vdd = %s\nalter vdig = %s\nalter vbias_en = %s\nalter vdco_en = %s\n", v, v, v, v
    for (b = 0; b < 5; b++) printf "alter vc%d = %s\n", b, (int(c / 2^b) % 2) ? v : 0
    for (b = 0; b < 8; b++) printf "alter vf%d = %s\n", b, (int(f / 2^b) % 2) ? v : 0
    printf "option temp=%s\ntran 5p %s 0 %s\nwrdata %s.dat v(out)\ndestroy all\n", t, stop, tmax, name }'
}

# plan
"$fit_tool" lhs --samples $samples --seed $seed --vdd $vdd_range --temp $temp_low,$temp_high \
  --out plan.txt > /dev/null

# pilots at the corner's temperature: the four code corners and the middle at
# the corner's supply, and the middle again at the far end of the supply range
vdd_far=$(awk -v v=$SIGNOFF_VDD 'BEGIN { print (v > 1.2) ? 1.14 : 1.26 }')
pilot_points=("0 0 $SIGNOFF_VDD" "0 255 $SIGNOFF_VDD" "31 0 $SIGNOFF_VDD" "31 255 $SIGNOFF_VDD"
  "16 128 $SIGNOFF_VDD" "16 128 $vdd_far")
pilot_times=("10n 80p" "10n 80p" "4n 25p" "4n 25p" "6n 40p" "6n 40p")
{
  echo "whelk_samples 1"
  sed -n '/^range /p' plan.txt
  echo "seed 0"
  echo "columns index coarse fine vdd temp_c"
  for k in "${!pilot_points[@]}"; do echo "$k ${pilot_points[$k]} $SIGNOFF_TEMP"; done
} > pilot_plan.txt
for k in "${!pilot_points[@]}"; do
  echo "pilot_$k ${pilot_points[$k]} $SIGNOFF_TEMP ${pilot_times[$k]}"
done | samples_deck "dco metamodel pilot run" > pilot.sp
run_spice pilot
"$fit_tool" measure pilot_plan.txt --waves 'pilot_%d.dat' --out pilot_samples.txt \
  --skip 0 --min-periods 1 --min-steps 10 > pilot_measure.txt

# per-sample estimate: bilinear over the code corners, a parabola in coarse
# through the middle pilot, and a linear supply term
awk -v step_margin=$step_margin -v stop_margin=$stop_margin -v periods=$stop_periods \
    -v vdd=$SIGNOFF_VDD -v vdd_far=$vdd_far '
  FNR == 1 { file++ }
  file == 1 && /^[0-9]/ { f[$1] = $6; next }
  file == 2 && /^[0-9]/ {
    slope = (f[5] / f[4] - 1) / (vdd_far - vdd)
    u = $2 / 31; w = $3 / 255
    um = 16 / 31; wm = 128 / 255
    base = f[0] * (1 - u) * (1 - w) + f[1] * (1 - u) * w + f[2] * u * (1 - w) + f[3] * u * w
    mid = f[0] * (1 - um) * (1 - wm) + f[1] * (1 - um) * wm + f[2] * um * (1 - wm) + f[3] * um * wm
    estimate = (base + (f[4] - mid) * u * (1 - u) / (um * (1 - um))) * (1 + slope * ($4 - vdd))
    printf "%d %s %s %s %s %.1f %.3e %.3e\n", $1, $2, $3, $4, $5, estimate,
      periods * stop_margin / (estimate * 1e6), 1 / (50 * step_margin * estimate * 1e6) }' \
  pilot_samples.txt plan.txt > estimates.txt
[[ $(wc -l < estimates.txt) -eq $samples ]] || { echo "estimates.txt does not hold $samples samples" >&2; exit 1; }

# samples
while read -r index coarse fine vdd temp _ stop tmax; do
  echo "sample_$index $coarse $fine $vdd $temp $stop $tmax"
done < estimates.txt | samples_deck "dco metamodel samples" > samples.sp
run_spice samples
"$fit_tool" measure plan.txt --waves 'sample_%d.dat' --out samples.txt --skip 1 --min-periods 1 \
  > sample_measure.txt

# fit
"$fit_tool" fit samples.txt --response frequency --out dco_fit.txt > fit_figures.txt

awk -F ' = ' '
  $1 == "freq_min_mhz" { print "sample_freq_min_mhz = " $2 }
  $1 == "freq_max_mhz" { print "sample_freq_max_mhz = " $2 }
  $1 == "steps_per_cycle_min" { print "sample_steps_per_cycle_min = " $2 }' sample_measure.txt
cat fit_figures.txt
times > cpu_time.txt
awk 'NR == 2 { split($1, u, /[ms]/); split($2, s, /[ms]/)
  printf "metamodel_cpu_s = %.1f\n", u[1] * 60 + u[2] + s[1] * 60 + s[2] }' cpu_time.txt
