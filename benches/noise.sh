#!/usr/bin/env bash
# DCO, TDC and divider noise estimates from simulated sensitivities
set -euo pipefail

out=${1:?usage: noise.sh OUTDIR [COARSE]}
coarse=${2:-}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_DIR:?}"
: "${SIGNOFF_TEMP:?}" "${SIGNOFF_VDD:?}" "${SIGNOFF_CORNER:?}"

root=$(pwd)
mkdir -p "$out"
out=$(cd "$out" && pwd)
source "$root/benches/dco.sh"
mkdir -p "$SIGNOFF_DIR"
cd "$SIGNOFF_DIR"

vdd=$SIGNOFF_VDD
temp=$SIGNOFF_TEMP
target=1e9
single_kicks=20
kick_cycles=2
line_kicks=10
line_kick_cycles=4
lead_cycles=6
phases=8
gain_current=2e-6

# ring nodes, read from the DCO cell that we are handed
# The first stage's input is kicked, and the stage that drives it is that node's own
# noise source.
stage_lines=$(awk '
  /^\.subckt dco / { inside = 1; next }
  inside && /^\.ends/ { exit }
  inside && /^x/ { for (i = 2; i <= NF; i++) if ($i == "dco_stage") { print $1, $4, $5; break } }' "$SIGNOFF_NETLIST")
ring_nodes=$(awk '{ printf "%s%s", sep, $2; sep = " " }' <<< "$stage_lines")
ring_stages=$(awk '{ printf "%s%s", sep, $1; sep = "," }' <<< "$stage_lines")
ring_node=${ring_nodes%% *}
read -r ring_stage ring_input < <(awk -v node="$ring_node" '$3 == node { print $1, $2; exit }' <<< "$stage_lines") || true
ring_count=$(wc -w <<< "$ring_nodes")
if [[ -z $ring_node || -z ${ring_input:-} ]] || (( ring_count < 3 )); then
  echo "no ring of dco_stage instances found in $SIGNOFF_NETLIST" >&2
  exit 1
fi
# the fine DAC currents sum at bus, where the shared path's gain is checked
if ! awk '/^\.subckt dco / { inside = 1; next } inside && /^\.ends/ { exit }
    inside && !/^[*.]/ { for (i = 2; i <= NF; i++) if ($i == "bus") found = 1 } END { exit !found }' "$SIGNOFF_NETLIST"; then
  echo "no node bus in the dco cell of $SIGNOFF_NETLIST" >&2
  exit 1
fi
# The driving stage's inner nodes (the starving devices' drains) are held and kicked like
# the ring node, because their charge carries a source's current into a later edge. The
# stage's ports after the first four are the starving gate lines.
inner_nodes=$(awk '
  /^\.subckt dco_stage / { for (i = 3; i <= NF; i++) port[$i] = 1; inside = 1; next }
  inside && /^\.ends/ { exit }
  inside && /^x/ {
    sub(/\$.*/, "")
    last = 0
    for (i = 2; i <= NF; i++) if ($i !~ /=/) last = i
    for (i = 2; i < last; i++) if (!($i in port) && $i != "0" && !($i in seen)) { seen[$i] = 1; printf "%s ", $i } }' "$SIGNOFF_NETLIST")
gate_lines=$(awk -v stage="$ring_stage" '
  /^\.subckt dco / { inside = 1; next }
  inside && /^\.ends/ { exit }
  inside && $1 == stage { sub(/\$.*/, ""); for (i = 6; i < NF; i++) if ($i !~ /=/) printf "%s ", $i; exit }' "$SIGNOFF_NETLIST")
inner_nodes=${inner_nodes% }
gate_lines=${gate_lines% }
if [[ -z $inner_nodes || -z $gate_lines ]]; then
  echo "no inner nodes or gate lines in the dco_stage $ring_stage of $SIGNOFF_NETLIST" >&2
  exit 1
fi
probes=""
edge_columns=""
for node in $ring_nodes; do
  probes+=" v(xdco.$node)"
  edge_columns+="${edge_columns:+,}v(xdco.$node)"
done
for node in $inner_nodes; do
  probes+=" v(xdco.$ring_stage.$node)"
done

# codes near 1 GHz: the coarse code from the caller or from a map at fine 128,
# then the chosen band at both fine ends
window=7e-9
settle=2.5e-9
if [[ -z $coarse ]]; then
  measure_codes noise_map "$temp" "10 128" "16 128" "22 128" "28 128" > noise_map.txt
  coarse=$(coarse_near $target noise_map.txt)
fi
for attempt in 1 2 3; do
  measure_codes noise_band "$temp" "$coarse 0" "$coarse 255" > noise_band.txt
  read -r low high < <(awk '{ printf "%s ", $3 } END { print "" }' noise_band.txt)
  move=$(awk -v l="$low" -v h="$high" -v t=$target 'BEGIN { print (t < l) ? -1 : (t > h) ? 1 : 0 }')
  (( move == 0 || coarse + move < 0 || coarse + move > 31 )) && break
  coarse=$(( coarse + move ))
done
fine=$(awk -v l="$low" -v h="$high" -v t=$target 'BEGIN {
  p = int((t - l) / (h - l) * 255 + 0.5); if (p < 0) p = 0; if (p > 255) p = 255; print p }')
period=$(awk -v l="$low" -v h="$high" -v p="$fine" 'BEGIN { printf "%.6e", 1 / (l + (h - l) * p / 255) }')

# deck of the ring at the chosen codes; $2 holds extra lines, $3 the control lines
# KLU breaks .noise and gave the transients of this small deck no speed, so the
# ring decks keep the default solver.
ring_deck() {
  local name=$1 extra=$2 control=$3 pin bit level
  {
    dco_deck_head "noise bench ring run" ""

    # Static codes come through 50 ohm alone, because kit buffers on fifteen idle pins
    # took 40% of the ring's run time.
    echo "* enables and codes held through 50 ohm"
    for pin in bias_en dco_en c0 c1 c2 c3 c4 f0 f1 f2 f3 f4 f5 f6 f7; do
      case $pin in
        c*) bit=${pin:1}; level=$(( (coarse >> bit) & 1 )) ;;
        f*) bit=${pin:1}; level=$(( (fine >> bit) & 1 )) ;;
        *) level=1 ;;
      esac
      (( level )) && level=$vdd
      held_pin $pin $level
    done
    echo

    dco_cells
    printf '%s\n' "$extra"
    echo ".control"
    echo "set num_threads=1"
    echo "option temp=$temp"
    printf '%s\n' "$control"
    echo ".endc"
    echo ".end"
  } > "$name.sp"
}

# reference run, unkicked
ring_cycles=$(( lead_cycles + kick_cycles * (single_kicks + 1) + 3 ))
(( line_kick_cycles * (line_kicks + 1) > kick_cycles * (single_kicks + 1) )) &&
  ring_cycles=$(( lead_cycles + line_kick_cycles * (line_kicks + 1) + 3 ))
stop=$(awk -v t=$period -v n=$ring_cycles 'BEGIN { printf "%.4e", 0.5e-9 + n * t }')
ring_control="set wr_singlescale
set wr_vecnames
tran 1p $stop 0 5p
wrdata RUN.dat$probes"
ring_deck noise_reference ".ic v(xdco.$ring_node)=0" "${ring_control//RUN/noise_reference}"
run_spice noise_reference

# kick times and bias points from the reference cycles
column=$(( $(tr ' ' '\n' <<< "$ring_nodes" | grep -n -x "$ring_node" | cut -d: -f1) + 1 ))
input_column=$(( $(tr ' ' '\n' <<< "$ring_nodes" | grep -n -x "$ring_input" | cut -d: -f1) + 1 ))
awk -v vh="$(awk -v v=$vdd 'BEGIN { print v / 2 }')" -v k=$column 'NR > 1 {
    t = $1; v = $k
    if (NR > 2 && pv < vh && v >= vh) printf "%.9e\n", pt + (vh - pv) * (t - pt) / (v - pv)
    pt = t; pv = v }' noise_reference.dat > noise_reference.edges
edge_count=$(wc -l < noise_reference.edges)
if (( edge_count < ring_cycles - 2 )); then
  echo "the reference ring gave $edge_count rising edges for $ring_cycles cycles" >&2
  exit 1
fi
ring_period=$(awk -v n=$lead_cycles 'NR == n - 3 { a = $1 } NR == n { printf "%.6e", ($1 - a) / 3 }' noise_reference.edges)

# node and stage input voltages at evenly spread phases of the last lead cycle
awk -v n=$lead_cycles 'NR == n' noise_reference.edges > noise_cycle.txt
read -r cycle_start < noise_cycle.txt
inner_count=$(wc -w <<< "$inner_nodes")
first_inner=$(( ring_count + 2 ))
awk -v t0="$cycle_start" -v tp="$ring_period" -v m=$phases -v a=$column -v b=$input_column \
    -v c=$first_inner -v k=$inner_count '
  NR == 1 { next }
  { t[NR] = $1; x[NR] = $a; y[NR] = $b; for (i = 0; i < k; i++) z[i, NR] = $(c + i); n = NR }
  END {
    j = 2
    for (p = 0; p < m; p++) {
      target = t0 + p / m * tp
      while (j < n && t[j] < target) j++
      f = (target - t[j-1]) / (t[j] - t[j-1])
      printf "%d %.4f %.6f %.6f", p, p / m, x[j-1] + f * (x[j] - x[j-1]), y[j-1] + f * (y[j] - y[j-1])
      for (i = 0; i < k; i++) printf " %.6f", z[i, j-1] + f * (z[i, j] - z[i, j-1])
      printf "\n" } }' \
  noise_reference.dat > noise_bias_points.txt

# current noise into the held nodes at each bias point, and the transfer of every device's
# current into them, each held through its own meter
for node in $inner_nodes $gate_lines; do
  [[ $node == node || $node == bus || $node =~ ^p[0-9]+$ ]] && { echo "node $node clashes with a probe name" >&2; exit 1; }
done
meter_lines="* ring node and the driving stage's inner nodes held through meters, stage input held
vforce force 0 dc 0 ac 1
vsense force xdco.$ring_node 0
vinput xdco.$ring_input 0 dc 0
hmeter meter 0 vsense 1"
for node in $inner_nodes; do
  meter_lines+="
vforce_$node force_$node 0 dc 0 ac 0
vsense_$node force_$node xdco.$ring_stage.$node 0
hmeter_$node meter_$node 0 vsense_$node 1"
done
"$measure" probes noise_reference.sp --netlist "$SIGNOFF_NETLIST" --stages "$ring_stages" --driver "$ring_stage" \
  --spice noise_probes.sp --devices noise_devices.txt > noise_probes.figures
probe_lines="* unit current sources for the transfers, one for each pair of device terminals
$(cat noise_probes.sp)
iprobe_node 0 xdco.$ring_node dc 0 ac 0
iprobe_bus 0 xdco.bus dc 0 ac 0"
for node in $inner_nodes; do
  probe_lines+="
iprobe_$node 0 xdco.$ring_stage.$node dc 0 ac 0"
done
for line in $gate_lines; do
  probe_lines+="
iprobe_$line 0 xdco.$line dc 0 ac 0"
done

# holding the bias point's node voltages, and the fast gate lines at their own
hold_point() {
  local node_v=$1 input_v=$2 node
  shift 2
  echo "alter vforce dc = $node_v"
  echo "alter vinput dc = $input_v"
  for node in $inner_nodes; do
    echo "alter vforce_$node dc = $1"
    shift
  done
  for node in ${fast_lines:-}; do
    echo "alter vforce_$node dc = ${line_volts[$node]}"
  done
}

# A cold operating point of this deck takes about 700 iterations, so one is solved at
# the first bias point and its node voltages seed all the others as nodesets. A unit
# current into each gate line then gives the line's time constant.
read -r index phase node_v input_v inner_v < noise_bias_points.txt
speed_control=""
for line in $gate_lines; do
  speed_control+="
alter iprobe_$line acmag = 1
ac dec 1 1e3 1e8
let ratio = abs(v(xdco.$line)[5]) / abs(v(xdco.$line)[0])
echo \"$line \$&ratio\" >> noise_line_speed.txt
destroy all
alter iprobe_$line acmag = 0"
done
rm -f noise_line_speed.txt
ring_deck noise_op "$meter_lines
$probe_lines" "option itl1=500 itl6=200
$(hold_point $node_v $input_v $inner_v)
op
print all > noise_op.txt
$speed_control"
run_spice noise_op

# A gate line whose time constant is under a cycle is held and kicked like the ring's
# nodes. Above a third of a cycle its kicks are four cycles apart, so that most of its
# charge has gone before the shift is read, and ten of them are enough because the line
# smooths its own ISF. What is left of a kick lands in the next kick's window, which
# keeps the ISF's mean. One that is filtered over a hundred cycles holds still through the
# cycle, so it stays free and reaches the inner nodes through the starving devices'
# transfer and charge. Anything between fits neither.
fast_lines=""
slow_lines=""
declare -A line_volts line_pace
for line in $gate_lines; do
  ratio=$(awk -v l=$line '$1 == l { print $2 }' noise_line_speed.txt)
  volts=$(awk -v l="xdco.$line" '$1 == l && $2 == "=" { print $3 }' noise_op.txt)
  if [[ -z $ratio || -z $volts ]]; then
    echo "no time constant or operating point of gate line $line" >&2
    exit 1
  fi
  kind=$(awk -v r=$ratio -v t=$ring_period 'BEGIN {
    tau = r >= 1 ? 0 : r > 0 ? sqrt(1 / (r * r) - 1) / (2 * 3.14159265 * 1e8) : 1e9
    print (tau < t / 3) ? "quick" : (tau < t) ? "fast" : (tau > 100 * t) ? "slow" : "neither" }')
  case $kind in
    quick) fast_lines+="${fast_lines:+ }$line"; line_volts[$line]=$volts; line_pace[$line]=quick ;;
    fast) fast_lines+="${fast_lines:+ }$line"; line_volts[$line]=$volts; line_pace[$line]=slow ;;
    slow) slow_lines+="${slow_lines:+ }$line" ;;
    *) echo "gate line $line settles in neither a cycle nor a hundred cycles" >&2; exit 1 ;;
  esac
done
for line in $fast_lines; do
  meter_lines+="
vforce_$line force_$line 0 dc ${line_volts[$line]} ac 0
vsense_$line force_$line xdco.$line 0
hmeter_$line meter_$line 0 vsense_$line 1"
done
# The slow lines get a capacitor to a grounded source that is 1e-21 F for the transfers
# and 1 F for the line runs, so that holding them never moves the operating point.
for line in $slow_lines; do
  meter_lines+="
vline_$line line_$line 0 dc 0 ac 0
cline_$line line_$line xdco.$line 1e-21"
done
meters="node $inner_nodes $fast_lines"
probe_names="node bus $inner_nodes $gate_lines $(awk '{ print substr($1, 8) }' noise_probes.sp)"

held_nets="xdco.$ring_node xdco.$ring_input"
for node in $inner_nodes; do
  held_nets+=" xdco.$ring_stage.$node"
done
for line in $fast_lines; do
  held_nets+=" xdco.$line"
done
nodesets=$(awk -v held="$held_nets" '
  BEGIN { n = split(held, list, " "); for (i = 1; i <= n; i++) skip[list[i]] = 1 }
  $2 == "=" && $1 !~ /#/ && $1 !~ /^(force|meter|line_)/ && !($1 in skip) { printf ".nodeset v(%s)=%s\n", $1, $3 }' \
  noise_op.txt)
if [[ -z $nodesets ]]; then
  echo "no operating point in noise_op.txt" >&2
  exit 1
fi

# The meter's gain is the node admittance, so |Y| at 1 GHz (point 18 of the sweep) and
# at 1 kHz give the node capacitance without an .ac run. The probes' .ac runs read every
# meter at 1 kHz and 1 GHz with the forcing sources' own ac drive off, and the gate lines'
# voltages at 1 kHz. The line runs read the meters at 10 MHz, above the filter poles.
noise_sweep="dec 3 1e3 1e10"
carrier_index=18
line_frequency=1e7
bias_control="option itl1=500 itl6=200
set filetype=ascii"
rm -f noise_capacitance.txt noise_points.txt noise_transfers.txt noise_lines.txt noise_line_caps.txt
while read -r index phase node_v input_v inner_v; do
  bias_control+="
$(hold_point $node_v $input_v $inner_v)
noise v(meter) vforce $noise_sweep 1
setplot noise1
let admittance = onoise_spectrum / inoise_spectrum
let cnode = sqrt(admittance[$carrier_index]^2 - admittance[0]^2) / (2 * pi * frequency[$carrier_index])
echo \"$index \$&cnode\" >> noise_capacitance.txt
write noise_point_$index.raw
echo \"$phase noise_point_$index.raw\" >> noise_points.txt
destroy all
alter vforce acmag = 0"
  for node in $inner_nodes $fast_lines; do
    bias_control+="
alter vforce_$node acmag = 1
noise v(meter_$node) vforce_$node $noise_sweep 1
setplot noise1
write noise_point_${index}_$node.raw
echo \"$phase noise_point_${index}_$node.raw $node\" >> noise_points.txt
destroy all
alter vforce_$node acmag = 0"
  done
  for probe in $probe_names; do
    bias_control+="
alter iprobe_$probe acmag = 1
ac dec 1 1e3 1e9"
    for meter in $meters; do
      vector=meter
      [[ $meter == node ]] || vector=meter_$meter
      bias_control+="
let low_re = real(v($vector)[0])
let low_im = imag(v($vector)[0])
let carrier_re = real(v($vector)[6])
let carrier_im = imag(v($vector)[6])
echo \"$phase $probe $meter \$&low_re \$&low_im \$&carrier_re \$&carrier_im\" >> noise_transfers.txt"
    done
    for line in $slow_lines; do
      bias_control+="
let line_re = real(v(xdco.$line)[0])
echo \"$phase $probe $line \$&line_re\" >> noise_lines.txt"
    done
    bias_control+="
destroy all
alter iprobe_$probe acmag = 0"
  done
  for line in $slow_lines; do
    bias_control+="
alter cline_$line = 1"
  done
  for line in $slow_lines; do
    bias_control+="
alter vline_$line acmag = 1
ac lin 1 $line_frequency $line_frequency"
    for meter in $inner_nodes; do
      vector=meter_$meter
      bias_control+="
let line_re = real(v($vector))
let line_im = imag(v($vector))
echo \"$phase $line $meter \$&line_re \$&line_im $line_frequency\" >> noise_line_caps.txt"
    done
    bias_control+="
destroy all
alter vline_$line acmag = 0"
  done
  for line in $slow_lines; do
    bias_control+="
alter cline_$line = 1e-21"
  done
  bias_control+="
alter vforce acmag = 1"
done < noise_bias_points.txt
ring_deck noise_sources "$meter_lines
$probe_lines
$nodesets" "$bias_control"
run_spice noise_sources
c_node=$(awk '{ s += $2; n++ } END { if (n == 0 || s <= 0) exit 1; printf "%.6e", s / n }' noise_capacitance.txt) || {
  echo "no node capacitance from noise_sources" >&2
  exit 1
}

# kicked run: single kicks over the cycle, then one doubled kick just before the
# node falls, where the ISF is near its extreme and flat
swing=$(awk -v k=$column -v t0="$cycle_start" -v tp="$ring_period" 'NR > 1 && $1 >= t0 && $1 < t0 + tp {
    if (!seen || $k < low) low = $k; if (!seen || $k > high) high = $k; seen = 1 }
  END { printf "%.6f", high - low }' noise_reference.dat)
charge=$(awk -v c=$c_node -v s=$swing 'BEGIN { printf "%.4e", 0.005 * c * s }')
# kicks: count, cycles apart, file; prints the pulses as pwl points
kick_pulses() {
  awk -v n=$lead_cycles -v k=$1 -v kc=$2 -v tp="$ring_period" -v q=$charge '
    { edge[NR] = $1 }
    END {
      for (i = 0; i <= k; i++) {
        cycle = n + kc * i
        phase = i < k ? i / k : 0.45
        printf "%.9e %.4e\n", edge[cycle] + phase * tp, i < k ? q : 2 * q } }' noise_reference.edges > "$3"
  awk '{ c = $1; a = $2 / 7e-12
    printf " %.9e 0 %.9e %.6e %.9e %.6e %.9e 0", c - 5e-12, c - 2e-12, a, c + 2e-12, a, c + 5e-12 }' "$3"
}
pwl=$(kick_pulses $single_kicks $kick_cycles noise_kicks.txt)
line_pwl=$(kick_pulses $line_kicks $line_kick_cycles noise_line_kicks.txt)
ring_deck noise_kicked ".ic v(xdco.$ring_node)=0
* charge kicks into the ring node, 7 ps of charge each
ikick 0 xdco.$ring_node pwl(0 0$pwl)" "${ring_control//RUN/noise_kicked}"
run_spice noise_kicked

# dc check: a constant current into the node shifts the frequency by the ISF's dc value
dc_current=$(awk -v c=$c_node -v s=$swing -v t=$ring_period 'BEGIN { printf "%.4e", 0.13 * c * s / t }')
dc_stop=$(awk -v t=$ring_period 'BEGIN { printf "%.4e", 0.5e-9 + 16 * t }')
dc_control=${ring_control//RUN/noise_dc}
ring_deck noise_dc ".ic v(xdco.$ring_node)=0
idc 0 xdco.$ring_node dc $dc_current" "${dc_control/ $stop / $dc_stop }"
run_spice noise_dc

# The same kicks and dc check on each inner node of the driving stage and each fast gate
# line. A line's dc check draws the gain check's current, because the ring node's would
# be a large part of a fine diode's own.
for node in $inner_nodes $fast_lines; do
  net=xdco.$node current=$dc_current pulses=$pwl
  if [[ " $inner_nodes " == *" $node "* ]]; then
    net=xdco.$ring_stage.$node
  else
    current=$gain_current
    [[ ${line_pace[$node]} == slow ]] && pulses=$line_pwl
  fi
  ring_deck noise_kicked_$node ".ic v(xdco.$ring_node)=0
* charge kicks into the held node, 7 ps of charge each
ikick 0 $net pwl(0 0$pulses)" "${ring_control//RUN/noise_kicked_$node}"
  run_spice noise_kicked_$node
  dc_control=${ring_control//RUN/noise_dc_$node}
  ring_deck noise_dc_$node ".ic v(xdco.$ring_node)=0
idc 0 $net dc $current" "${dc_control/ $stop / $dc_stop }"
  run_spice noise_dc_$node
done

# shared path gain: a constant current drawn from bus, where the fine DAC currents sum
gain_control=${ring_control//RUN/noise_gain}
ring_deck noise_gain ".ic v(xdco.$ring_node)=0
igain xdco.bus 0 dc $gain_current" "${gain_control/ $stop / $dc_stop }"
run_spice noise_gain

# ISF and phase noise
"$measure" isf noise_kicked.dat --reference noise_reference.dat --kicks noise_kicks.txt --vdd $vdd \
  --node "v(xdco.$ring_node)" --edges "$edge_columns" --cnode $c_node --dump noise_isf.txt \
  --dc-wave noise_dc.dat --dc-current $dc_current --gain-wave noise_gain.dat --gain-current $gain_current \
  > noise_isf.figures
measured_gain=$(awk '$1 == "shared_gain_measured_mhz_ua" { print $3 }' noise_isf.figures)
held=""
common=""
rm -f noise_isf_inner.figures
for node in $inner_nodes $fast_lines; do
  # a line's charge decays with its own time constant, so its shift is read later
  current=$dc_current settle=0.6 kicks=noise_kicks.txt fewest=$single_kicks
  if [[ " $inner_nodes " != *" $node "* ]]; then
    current=$gain_current settle=1.3
    [[ ${line_pace[$node]} == slow ]] && { settle=3.0 kicks=noise_line_kicks.txt fewest=$line_kicks; }
  fi
  "$measure" isf noise_kicked_$node.dat --reference noise_reference.dat --kicks $kicks --vdd $vdd \
    --node "v(xdco.$ring_node)" --edges "$edge_columns" --cnode $c_node --settle $settle --min-kicks $fewest \
    --dump noise_isf_$node.txt --dc-wave noise_dc_$node.dat --dc-current $current > noise_isf_$node.figures
  awk -v node=$node '/^isf_/ && !/^isf_kicks/ { sub(/^isf_/, "isf_" node "_"); print }' noise_isf_$node.figures \
    >> noise_isf_inner.figures
  if [[ " $inner_nodes " == *" $node "* ]]; then
    held+="${held:+,}$node=noise_isf_$node.txt"
  else
    common+="${common:+,}$node=noise_isf_$node.txt"
  fi
done
line_options=()
[[ -n $common ]] && line_options+=(--common "$common")
[[ -n $slow_lines ]] && line_options+=(--lines noise_lines.txt --line-caps noise_line_caps.txt)
"$measure" pnoise noise_isf.txt --points noise_points.txt --devices noise_devices.txt \
  --transfers noise_transfers.txt --held "$held" "${line_options[@]}" \
  --stages "$ring_stages" --driver "$ring_stage" --nodes $ring_count \
  --measured-gain "$measured_gain" --profile noise_profile.txt --dump noise_by_device.txt > noise_dco.figures

# TDC and divider edges, each node held at mid-supply with its driver on

# The whole TDC takes half a minute an operating point with a node held, so its
# front end is copied from the cell: every instance on the buffer and first-gate
# outputs, which are the drivers of those nodes and their loads.
front_nodes="refn refb divn divb firstn lastn"
tdc_front=$(awk -v nodes="$front_nodes" '
  BEGIN { n = split(nodes, list, " "); for (i = 1; i <= n; i++) wanted[list[i]] = 1 }
  /^\.subckt tdc / { inside = 1; next }
  inside && /^\.ends/ { exit }
  inside && /^x/ {
    sub(/\$.*/, "")
    for (i = 2; i <= NF; i++) if (($i in wanted) && $i !~ /=/) { print; break } }' "$SIGNOFF_NETLIST")
for node in $front_nodes; do
  grep -q -w "$node" <<< "$tdc_front" || { echo "TDC node $node not found in the tdc cell" >&2; exit 1; }
done
# dither selects, if the cell has them, are held at code 0
dither_ports=$(awk '/^\.subckt tdc / { for (i = 3; i <= NF; i++) if ($i ~ /^dth/) printf " %s", $i; exit }' "$SIGNOFF_NETLIST")
dither_ties=$(for port in $dither_ports; do printf ' 0'; done)
# an enable input, if the cell has one, is tied high
enable_port=$(awk '/^\.subckt tdc / { for (i = 3; i <= NF; i++) if ($i == "en") { printf " en"; exit } exit }' "$SIGNOFF_NETLIST")
enable_tie=${enable_port:+ vdd}

# The divider's counter has no unique operating point, so its output driver is
# copied from the cell into a deck of its own and driven from a held input.
div_driver=$(awk '
  /^\.subckt divider / { inside = 1; next }
  inside && /^\.ends/ { exit }
  inside && /^x/ && $2 == "out" { sub(/\$.*/, ""); print }' "$SIGNOFF_NETLIST")
div_input=$(awk '{ print $3; exit }' <<< "$div_driver")
if [[ -z $div_driver || -z $div_input ]]; then
  echo "no output driver found in the divider cell" >&2
  exit 1
fi

# one .noise a node: the source current is read after it, and the meter's gain at
# 1 MHz and 1 GHz gives the node capacitance
edge_noise() {
  local k=$1 node=$2 cell=$3
  cat <<EOF
alter rforce$k = 1e-3
noise v(meter$k) vforce$k dec 1 1e6 1e9 1
setplot noise1
let current = @vsense$k[i]
let admittance = onoise_spectrum / inoise_spectrum
let cnode = sqrt(admittance[3]^2 - admittance[0]^2) / (2 * pi * frequency[3])
let density = onoise_spectrum[3]^2
echo "$node $cell \$&current \$&cnode \$&density" >> noise_edges.txt
destroy all
alter rforce$k = 1e12
EOF
}
force_node() {
  local k=$1 node=$2
  cat <<EOF
vforce$k force$k 0 dc $(awk -v v=$vdd 'BEGIN { print v / 2 }') ac 1
vsense$k force$k sense$k 0
rforce$k sense$k $node 1e12 noisy=0
hmeter$k meter$k 0 vsense$k 1
EOF
}

# TDC nodes with the reference risen alone (a) or both inputs risen (b)
tdc_nodes="xfront.refn a
xfront.refb a
xfront.firstn a
xfront.divn b
xfront.divb b
xfront.lastn b"
forces=""
control=""
k=0
while read -r node state; do
  forces+="$(force_node $k "$node")"$'\n'
  [[ $state == a ]] && level=0 || level=$vdd
  control+="alter vdiv dc = $level"$'\n'"$(edge_noise $k "$node" tdc)"$'\n'
  k=$(( k + 1 ))
done <<< "$tdc_nodes"
{
  echo "* noise bench tdc edges"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $stdcells"
  echo ".include $SIGNOFF_NETLIST"
  echo
  echo ".subckt noise_tdc_front vdd vss ref div$enable_port$dither_ports"
  echo "$tdc_front"
  echo ".ends"
  echo
  echo "vdd vdd 0 $vdd"
  echo
  echo "* inputs through 50 ohm, kit buffers and their wires"
  echo "vref sref 0 $vdd"
  echo "rref sref rref 50"
  echo "xbref t_ref rref vdd 0 sg13g2_buf_1"
  echo "vdiv sdiv 0 0"
  echo "rdiv sdiv rdiv 50"
  echo "xbdiv t_div rdiv vdd 0 sg13g2_buf_1"
  echo "cw_ref t_ref 0 10f"
  echo "cw_div t_div 0 10f"
  echo "xfront vdd 0 t_ref t_div$enable_tie$dither_ties noise_tdc_front"
  echo
  echo "* nodes held through meters, one at a time"
  echo "$forces"
  echo ".control"
  echo "set num_threads=1"
  echo "option temp=$temp"
  echo "option itl1=500 itl6=200"
  echo "$control"
  echo ".endc"
  echo ".end"
} > noise_tdc.sp
{
  echo "* noise bench divider output driver"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $stdcells"
  echo
  echo ".subckt noise_div_driver out $div_input vdd vss"
  echo "$div_driver"
  echo ".ends"
  echo
  echo "vdd vdd 0 $vdd"
  echo "* driver input low, so the output rises as it does on a divided edge"
  echo "vin held 0 0"
  echo "xdriver d_out held vdd 0 noise_div_driver"
  echo "xdload d_load d_out vdd 0 sg13g2_buf_1"
  echo "cw_div d_out 0 10f"
  force_node 0 d_out
  echo ".control"
  echo "set num_threads=1"
  echo "option temp=$temp"
  edge_noise 0 divider.out div
  echo ".endc"
  echo ".end"
} > noise_div.sp
rm -f noise_edges.txt
run_spice noise_tdc
run_spice noise_div
for cell in tdc div; do
  awk -v cell=$cell '$2 == cell { print $1, $3, $4, $5 }' noise_edges.txt > noise_$cell.table
  "$measure" edgenoise noise_$cell.table --vdd $vdd --name $cell > noise_$cell.figures
done

# figures, with the names of the worst nodes kept out of the numeric list
times > noise_times.txt
{
  echo "dco_coarse = $coarse"
  echo "dco_fine = $fine"
  echo "node_capacitance_ff = $(awk -v c=$c_node 'BEGIN { printf "%.4f", c * 1e15 }')"
  echo "kick_charge_fc = $(awk -v q=$charge 'BEGIN { printf "%.4f", q * 1e15 }')"
  grep -v '^shared_gain_measured_mhz_ua = ' noise_isf.figures
  cat noise_isf_inner.figures
  cat noise_probes.figures noise_dco.figures noise_tdc.figures noise_div.figures | grep -v '_worst_node = '
  awk 'NR == 2 { gsub(/[ms]/, " "); printf "noise_cpu_s = %.0f\n", $1 * 60 + $2 + $3 * 60 + $4 }' noise_times.txt
} > noise.figures
cat noise.figures
echo "kicked ring node: $ring_node; worst TDC node: $(awk '/_worst_node = / { print $3 }' noise_tdc.figures)"
awk -F' = ' '{ print $1, $2 }' noise.figures > "$out/noise.txt"
cp noise_profile.txt "$out/noise_profile.txt"
cp noise_by_device.txt "$out/noise_by_device.txt"
