# run_deck DECK FOLDER [SED]: a bench deck on the corner's header and cells, its figures in FOLDER/figures.txt
# Sourced by the command benches, with header, netlist, root and fail set. The
# deck's title line is dropped because it follows the includes here.
run_deck() {
  local deck=$1 folder=$2 edit=${3:-}
  mkdir -p "$folder"
  {
    echo "* $(head -1 "$root/$deck")"
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    tail -n +2 "$root/$deck" | sed "$edit"
  } > "$folder/deck.sp"
  (cd "$folder" && ngspice -b deck.sp > ngspice.log 2>&1) || fail "ngspice failed on $deck, see $folder/ngspice.log"
  if grep -E -m 3 "^ *(Error|ERROR|Fatal|FATAL)|error:|Timestep too small|simulation\(s\) aborted|Unable to open|unknown subckt" \
      "$folder/ngspice.log" > "$folder/problems.txt"; then
    fail "ngspice reported problems on $deck: $(head -1 "$folder/problems.txt")"
  fi
  awk '$2 == "=" && $3 ~ /^[-+0-9.eE]+$/ { print $1, "=", $3 }' "$folder/ngspice.log" > "$folder/figures.txt"
}

# tdc_parameters FIGURES: the loop model's TDC lines from the tdc deck's figures
# and the continuous table in the same folder, each side as measured. Needs
# measure set to whelk_measure.
tdc_parameters() {
  local figures=$1 folder sign_gap
  folder=$(dirname "$figures")
  [[ -s "$folder/tdc_table.txt" ]] || fail "no TDC table $folder/tdc_table.txt from the tdc deck"
  # The deck brackets the sign flip with the cycles it measures, whose pin
  # offsets land a few ps from their aim at ff, so the sign alone may change
  # over a quarter step; the model then places the flip half way.
  sign_gap=$(awk -v step="$(figure "$figures" step_ps)" 'BEGIN { print 0.25 * step }')
  "$measure" tdc-table "$folder/tdc_table.txt" --sign-gap-ps "$sign_gap" --params "$folder/tdc_table.params" > "$folder/tdc_table.log" \
    2> "$folder/tdc_table.err" || fail "garbled TDC table: $(head -1 "$folder/tdc_table.err")"
  echo "tdc_step_ps $(figure "$figures" step_ps)"
  echo "tdc_dither_ps_per_code $(figure "$figures" dither_step_ps)"
  cat "$folder/tdc_table.params"
}

# value of 'name = number' in a file, failing when absent
figure() {
  local value
  value=$(awk -v name="$2" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$1")
  [[ -n "$value" ]] || fail "no $2 in $1"
  echo "$value"
}

calc() {
  awk "BEGIN { $1 }"
}

# user and system time of this shell and every child it waited for, as a figure
# The times builtin must run in the calling shell, since a subshell starts from zero.
cpu_minutes() {
  local file
  file=$(mktemp)
  times > "$file"
  awk '{ for (i = 1; i <= NF; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
    END { if (NR != 2) exit 1; printf "cpu_minutes = %.3f\n", total / 60 }' "$file"
  local status=$?
  rm -f "$file"
  return $status
}
